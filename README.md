# gumsettle

gumsettle is a hard macro for an inference accelerator in SKY130 on 1.8 V devices. It is a
gain-of-two switched-capacitor stage around a fully differential two-stage OTA, and it drives the
2 pF per-side sampling capacitors of a 10-bit SAR. A 1 V differential step settles to 1 mV of
its final value on the SAR capacitors in 15.9 to 39.1 ns over the corners, and a two-clock reset
phase returns the output to zero within 0.12 mV. Between inference bursts the macro sleeps on
2.07 uA at the fast hot corner, or waits in standby on 0.22 mA at tt and returns to a settled step
within 96 ns of the standby release (all with the drawn core extracted, see Results). It runs from 1.62 to 1.98 V
and from -20 to 105 C. `doc/datasheet.rst` is its datasheet.

The first stage is an nfet_01v8_lvt pair of about 3 mS with pfet_01v8_lvt loads in strong
inversion under lvt cascodes. Each 1.3 pF compensation capacitor runs from a stage-2 drain to the
source of its own half's cascode, so the cascode acts as a common-gate current buffer and there
is no right-half-plane zero and no nulling resistor. Each stage-2 sink is class AB. Its gate
follows its own half's stage-1 output through a 0.7 pF MIM capacitor and returns to a sink-bias
line of its own through 5 kOhm of res_high_po, which returns it within about 20 ns of a step,
and a switch across that resistor holds the gate on the line whenever the amplifier is in reset. The falling side of a full step therefore
pulls harder instead of slewing on a fixed sink. The common-mode feedback senses the outputs
through res_high_po resistors and steers the whole of each stage-1 load, so the loads can fall
below any pair current and the common mode has one stable state. A MIM capacitor from the sense
node to VSS cuts the CM loop gain above about 1 MHz and keeps its DC gain. While the amplifier
is off, its stage-1 outputs and the CMFB's load gates are held on a line that a small replica of
a stage-2 half keeps near their running level, so a standby release starts close to the running
state. A small sequencer wakes the amplifier in a fixed order.

```
               Cin 1 pF                        half p shown, half n is its mirror image
  INP ---||---+-- gp --> lvt pair --> o1p --+--> lvt PMOS CS --+-- DRP = OUTP --+--> SAR switch + csar
              |                             |                  |                |
  VCMI --S1---+    lvt load steered by      +-||- gsp -> sink -+                S3 OUTP-OUTN
              |    the CMFB, lvt cascode     C_b   |                            clamps to VCMO
              |    xp <----- Cc ---- DRP           +-- R_b --- vbs              |
              |                                    (bypassed in reset)          res_high_po sense,
              +-------------||--- Cf 0.5 pF ---------- OUTN                     lag C --> CMFB
  gs_bias:  IBIAS --> vbn vbpc vbs vbo          gs_seq:  CLK PD STBY RST --> bias_en amp_en rst_int READY
```

## Results

The OTA core (gs_core: both stages, Cc, the class-AB sinks with C_b, R_b and their bypasses, the
CMFB and the wake holds) is drawn by `layout/gs_core.py` and extracted by Magic with capacitance
only. Rows marked extracted ran on that netlist. The bias, the capacitor network and the
sequencer are simulated from their schematics with junction areas and estimated wire loads in
every row. Every figure was made by one run of `signoff run signoff/gumsettle.toml`, named in
`results/run.txt` and copied into `results/` by `make record`. The same run gives the
datasheet, `doc/datasheet.rst`, which lists every corner. The rows are the specification's, and
the last thirteen are the project's own. The schematic column was made by
`signoff sim signoff/gumsettle.toml BENCH --corner CORNER --samples 0 --schematic`, on the
core's schematic, which carries no wire loads since the core is drawn. The worst corner is
given for rows judged at every corner, the fifth corner (ss_cold with res and cap low)
included.

| Row | Limit | Worst | Corner | Core | Schematic core | Bench |
|---|---|---|---|---|---|---|
| Gain, whole circuit woken and reset (`function_tt`) | 1.98 to 2.02 | 1.9932 | tt | extracted |  | conv |
| Gain at every corner (`function`) | 1.98 to 2.02 | 1.9912 | ff_hot | extracted | 1.992 | conv |
| Gain with mismatch, 10 samples (`function_mismatch`) | 1.98 to 2.02 | 1.9925 | tt | extracted |  | conv |
| Settling of the 1 V step to 1 mV (`settle`) | 70 ns | 39.1 ns | ss_cold | extracted | 13.0 ns | conv |
| Settling at tt, stretch (`settle_stretch`) | 50 ns | 31.2 ns | tt | extracted | 10.6 ns | conv |
| Power-down release to a settled step (`wake`) | 300 ns | 221.1 ns | ss_hot | extracted |  | conv |
| Start-up from zero charge (`startup`) | 300 ns | 221.3 ns | ss_hot | extracted |  | startup |
| DC differential gain (`dc_gain`) | 66 dB | 69.67 dB | ff_hot | extracted | 69.69 dB | loop |
| Differential phase margin (`pm_diff`) | 55 deg | 71.2 deg | ff_hot | extracted | 71.2 deg | loop |
| Common-mode phase margin (`pm_cm`) | 45 deg | 52.8 deg | ff_hot | extracted | 53.0 deg | loop |
| Offset sigma, 30 samples (`offset_sigma`) | 3 mV | 1.28 mV | tt | extracted |  | offset |
| Noise at 1 MHz, stretch (`noise_stretch`) | 12 nV/rtHz | 11.4 nV/rtHz | ff_hot | extracted |  | noise |
| Power-down current, CLK running (`pd_current`) | 5 uA | 2.07 uA | ff_hot | extracted |  | sleep |
| Power (`power`) | 4 mW | 3.00 mW | tt | extracted |  | conv |
| Model settling against the transistors (`model_agreement`) | 15 % | 74.4 %, missed | tt | model and extracted |  | model |
| Sequencer testbench failures (`logic_bench`) | 0 | 0 | no corner | RTL and netlist |  | logic |
| Unknown outputs after reset (`logic_reset`) | 0 | 0 | no corner | RTL and netlist |  | logic |
| Setup slack, slow corner, 5 % derate (`flow_setup`) | 0 ns | 2.663 ns | ss -40 C 1.60 V | routed |  | flow |
| Hold slack, fast corner, 5 % derate (`flow_hold`) | 0 ns | 0.166 ns | ff -40 C 1.95 V | routed |  | flow |
| Routing violations (`flow_route`) | 0 | 0 |  | routed |  | flow |
| Output common mode 1 us after release from the low state (`latch`) | -10 to 10 mV | 3.30 mV | ss_hot | extracted |  | latch |
| First step after READY, from its own edge (`first_step`) | 70 ns | 11.1 ns | ss_hot | extracted |  | conv |
| The same with mismatch, 10 samples at ss_cold (`first_step_mismatch`) | 70 ns | 9.4 ns | ss_cold | extracted |  | conv |
| Output common mode at the SAR samples, 10 samples at ss_cold (`cm_sample_mismatch`) | -10 to 10 mV | 10.1 mV, missed | ss_cold | extracted |  | conv |
| Output common mode on the SAR capacitors through the full step (`cm_step`) | 10 mV | 32.3 mV, missed | ss_cold_rclow | extracted | 30.1 mV | conv |
| Error after a two-clock reset phase, worst of four (`reset`) | -1 to 1 mV | -0.111 mV | ss_cold | extracted |  | reset |
| The same with mismatch, 10 samples at ss_cold (`reset_mismatch`) | -1 to 1 mV | 0.224 mV | ss_cold | extracted |  | reset |
| Error after an input move two clocks before READY (`reset_wake`) | -1 to 1 mV | 0.046 mV | ss_cold | extracted |  | reset |
| Stage-1 load VSD above saturation (`load_margin`) | at least 0 mV | 76.4 mV | ff_hot | extracted |  | loop |
| Stage-1 cascode VSD above saturation (`cascode_margin`) | at least 0 mV | 100.5 mV | ff_hot | extracted |  | loop |
| Standby current, CLK running (`standby_current`) | 0.25 mA | 0.221 mA | tt | extracted |  | standby |
| Standby release to a settled step (`standby_release`) | 130 ns | 95.7 ns | ss_hot | extracted | 95.1 ns | standby |
| The same with mismatch, 10 samples at ss_cold (`standby_release_mismatch`) | 130 ns | 94.8 ns | ss_cold | extracted |  | standby |

The run ends SIGNOFF OPEN with three rows open, all listed in `signoff/pending`, which CI
prints. The model misses its 15 % agreement at every corner (29.9 % at ff_hot to 74.4 % at tt),
because the transistor step ends in a tail of about 1.4 mV that the sink gates leave while their
5 kOhm returns them, and no form of the model describes that gate network. The output common
mode on the SAR capacitors moves by 18.3 to 32.3 mV in the full step, against the project's own
10 mV row (`cm_step`), and by 10.3 to 20.7 mV at the output pins. The SAR's switch alone puts 12.5 mV at
tt and 32 mV at ss_cold on a step with no output common mode, because its NMOS and PMOS halves
conduct unequally at the two output levels (`doc/design_notes.rst`, "Common mode on the SAR
capacitors"). In one of the ten mismatch samples at ss_cold the output common mode at the first
SAR sample after a wake is 10.1 mV above VCMO, against the project's own 10 mV row
(`cm_sample_mismatch`). The wake's common-mode tail still adds about 4 mV at that sample
(`doc/design_notes.rst`, "Common mode at the first sample"). Both stretch rows are met, the
settling at tt with 31.2 ns against 50 ns.

The drawn core alone passes `signoff run signoff/gs_core.toml`: zero DRC errors in the KLayout
deck and in Magic, an LVS match, and 68.61 dB of open-loop gain against 66 dB on its own bench
(`core_dc_gain`, worst of tt, ss_cold and ff_hot). It is 140.2 x 104.8 um
(`doc/img/gs_core_layout.png`). The noise figure is an estimate from `.noise`, because ngspice
has no periodic noise analysis. `doc/crossings.rst` gives the shortest benches at the
crossings of the specification's ranges, and `doc/datasheet.rst` the conversion and noise
figures at IBIAS from 10 to 30 uA. Five planted faults are caught: two in circuits
(`cascode_bias_wide`, which moves the model's A0 and fails `pm_cm`, and `miller_cc`, which
fails `pm_diff`), one in the layout (`pair_finger_swap`, caught by LVS in
`signoff/gs_core.toml`) and two in the logic (`seq_ready_early`, which raises READY a clock
early, and `seq_stby_over_pd`, which lets STBY turn the bias on in power-down, both failing
`logic_bench`).

## Setting up

You need the tools that come with the chip machine (ngspice, Yosys with read_slang, Magic,
KLayout's Python module in `$PYTHON_EXE`, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`) and the sign-off command `signoff`. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, and it is not a sign-off.

Run the conversion bench at the typical corner and print its table:

    make conv

Run the tests:

    make test

`make build` synthesises the sequencer to `build/gs_seq.spice` and draws the core to
`build/layout/gs_core.gds` (Magic's device generators, then `layout/gs_core.py` in KLayout's
Python), and `make layout-image` redraws its picture. `make bench BENCH=loop
CORNER=ss_hot` runs one bench at one corner, `make sweeps` runs the device sweeps behind every
size and redraws `doc/img/device_sweeps.png`, and `make signoff` runs the whole sign-off.
`python3 scripts/crossings.py` runs the crossing benches outside CI and rewrites
`doc/crossings.rst`. `make ibias` runs the conversion and noise benches at IBIAS from 10 to 30 uA
at tt and ss_cold outside CI (3854 s of simulation summed over its runs on the slower machine) and rewrites `results/ibias.csv`,
`results/ibias.rst` and `doc/img/ibias.png`. `make logic` runs the sequencer's testbench and reset test in Icarus, and
`make flow` runs the stock OpenROAD flow on it. After `make signoff`, `make record` copies the
run's figures into `results/`, sweeps the model's step size (`make model-sweep`, into
`results/model_sweep.csv`) and redraws the datasheet's plots in `doc/img/`.
`python3 scripts/plot_step_tail.py OLD NEW --labels A B --out doc/img/step_tail.png` draws the
full step of two conversion runs (their `conv.dat`) for the design notes. `bash .ci/run` is what
CI runs. The recorded run is the spec check of `.ci/run` on a clean clone, on a machine whose
runs took about three times as long as on the one that measured 23.4 minutes for the circuit
before the longer holds. There `.ci/run` took 79.4 minutes, 4571 s of them in the spec check and
about 34900 s of simulation summed over its runs. Scaled by the reset testbench, which is
unchanged and took 3.3 times as long there, the spec check sums about 10500 s against 9300 s
before, so CI should take about 25 minutes on the faster machine.
`make conv` and `make test` install the Python packages in `requirements.txt` first.

## Pins

| Pin | Level | Function |
|---|---|---|
| VDD, VSS | 1.62 to 1.98 V | supply |
| IBIAS | 20 uA into the pin | bias reference, opened in power-down |
| VCMI | 0.9 V | summing-node reset level and input common mode |
| VCMO | 0.8 V | output common mode |
| INP, INN | 0.9 V, +-0.25 V each | signal in |
| OUTP, OUTN | 0.8 V, +-0.25 V each | signal out to the SAR switches |
| CLK | CMOS, 100 MHz | sequencer clock, may run in power-down |
| PD | CMOS, asynchronous | high for power-down, and high while VDD ramps |
| STBY | CMOS, asynchronous | high for standby: bias on, amplifier off, READY low |
| RST | CMOS | host reset phase, acts only while READY is high |
| READY | CMOS | high once the wake sequence has finished |

## Operation

While PD is high the bias branch is open, every bias gate is at its off rail, the stage-1
outputs, the CMFB's load gates and the cascode sources are held at VDD through their hold lines,
the outputs are clamped to VCMO and CLK is stopped at the pin. STBY has no effect in
power-down. After PD falls, bias_en rises on the second gated clock edge, amp_en on the twelfth
and READY on the twentieth, about 195 ns later. Every mirror gate is on vbn, and the sink
gates are on their own line, from BIAS on, so the ten BIAS clocks let both charge before the
stage-2 sinks and the CMFB tail are switched in. The eight SETTLE clocks let the output common
mode come within 90 mV of VCMO. Reset (rst_int) is RST or not READY, through gates only, so
the summing nodes are tied to VCMI, the stage-1 outputs are shorted, OUTP is shorted to OUTN
and the sink gates are held on their line until both READY is high and RST is low.
OUTP - OUTN is then twice the change of INP - INN since reset.

A reset phase between conversions needs RST high for two clocks (20 ns). The input may move
by up to 0.5 V differential as RST rises, and must then be still for the 20 ns before RST
falls. The same holds in the wake: the input must be still from two clocks before READY. With
that timing the output reads zero within 0.12 mV at every corner (0.23 mV with mismatch at
ss_cold), in the reset testbench of the run above, also after a 1 us hold at full scale. The
input may move again one clock after RST falls.

STBY high with PD low puts the macro in standby. It acts at once: amp_en and READY fall, the
stages and the CMFB are switched off, the outputs are clamped to VCMO and the reset is forced on,
while the bias keeps running. The stage-1 outputs and the CMFB's load gates are held on vbo, a
line that a 10 uA replica of a stage-2 half keeps near their running level, so each C_b keeps
its running charge. The cascode sources are held on their gate line, which leaves the cascodes
off. The sequencer rests in BIAS. When STBY falls, its release passes a two-flop synchroniser
like PD's, amp_en rises on the third CLK edge and READY on the seventh, after a SETTLE of four
clocks. The input may move in standby and must be still from two clocks before READY, as in a
wake. A step 1.5 clocks after READY settles within 1 mV of its final value 92.5 to 95.7 ns
after STBY falls (94.8 ns with mismatch at ss_cold), the common mode is -7.2 to 28.4 mV off
VCMO at READY, and the standby current is 0.221 mA at tt with CLK running. PD overrides STBY in every state,
a wake with STBY still high rests in BIAS, and a STBY pulse of any width, even shorter than a
clock, is followed by a full release.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file, and the levels above (`gs_core`, `gs_amp`, `gumsettle`) |
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | ngspice testbenches and their post scripts |
| `extract/` | the settling, loop-gain and operating-point extractors |
| `sweeps/` | device sweeps that every size comes from, and the corners of the IBIAS sweep |
| `layout/` | the Magic device cells and the klayout.db script that draws gs_core |
| `crossings/` | the corners of the crossing runs, outside the sign-off |
| `model/` | the settling model, its testbench command and decks, and the step-size sweep |
| `tb/` | the sequencer's self-checking testbench, its reset test and their runner |
| `flow/` | the OpenROAD flow configuration, constraints and script for the sequencer |
| `results/` | the recorded figures of one sign-off run and the model's sweep, all generated |
| `scripts/` | the sequencer netlist converter, the crossing runner, the recorder and the plots |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | the datasheet, the design review, design notes and plots |
| `tests/` | unit tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
