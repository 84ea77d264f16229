# gumsettle

gumsettle is a hard macro for an inference accelerator in SKY130 on 1.8 V devices. It is a
gain-of-two switched-capacitor stage around a fully differential two-stage OTA, and it drives the
2 pF per-side sampling capacitors of a 10-bit SAR. A 1 V differential step settles to 1 mV on
the SAR capacitors in 13.0 to 21.2 ns over the corners, a two-clock reset phase returns the
output to zero within 0.4 mV, and the macro sleeps between inference bursts on 1.85 uA at the
fast hot corner (all with the drawn core extracted, see Results). It runs from 1.62 to 1.98 V
and from -20 to 105 C. `doc/datasheet.rst` is its datasheet.

The first stage is an nfet_01v8_lvt pair of about 3 mS with pfet_01v8_lvt loads in strong
inversion under lvt cascodes, which keeps the input noise under 11 nV/rtHz. Each
compensation capacitor runs from a stage-2 drain to the source of its own half's cascode, so the
cascode acts as a common-gate current buffer and there is no right-half-plane zero and no nulling
resistor. The common-mode feedback senses the outputs through res_high_po resistors and steers
the whole of each stage-1 load, so the loads can fall below any pair current and the common mode
has one stable state. A MIM capacitor from the sense node to VSS cuts the CM loop gain above
about 1 MHz and keeps its DC gain. A small sequencer wakes the amplifier in a fixed order.

```
               Cin 1 pF                        half p shown, half n is its mirror image
  INP ---||---+-- gp --> lvt pair --> o1p --> lvt PMOS CS --+-- DRP = OUTP --+--> SAR switch + csar
              |          lvt load steered by the CMFB        |               |
  VCMI --S1---+          lvt cascode, xp <------ Cc ---------+       S3 OUTP-OUTN, clamps to VCMO
              |                       o1p --EQ-- o1n                         |
              +-------------||--- Cf 0.5 pF ---------- OUTN    res_high_po sense, lag C --> CMFB
  gs_bias:  IBIAS --> vbn vbpc                  gs_seq:  CLK PD RST --> bias_en amp_en rst_int READY
```

## Results

The OTA core (gs_core: both stages, Cc, the CMFB and the wake holds) is drawn by
`layout/gs_core.py` and extracted by Magic with capacitance only. Rows marked extracted ran on
that netlist. The bias, the capacitor network and the sequencer are simulated from their
schematics with junction areas and estimated wire loads in every row. Every figure was made by
one run of `signoff run signoff/gumsettle.toml`, named in `results/run.txt` and copied into
`results/` by `make record`. The same run gives the datasheet, `doc/datasheet.rst`, which
lists every corner. The rows are the specification's, and the last nine are the project's
own. The schematic column was made by
`signoff sim signoff/gumsettle.toml BENCH --corner CORNER --samples 0 --schematic`, on the
core's schematic, which carries no wire loads since the core is drawn. The worst corner is
given for rows judged at every corner, the fifth corner (ss_cold with res and cap low)
included.

| Row | Limit | Worst | Corner | Core | Schematic core | Bench |
|---|---|---|---|---|---|---|
| Gain, whole circuit woken and reset (`function_tt`) | 1.98 to 2.02 | 1.9932 | tt | extracted | | conv |
| Gain at every corner (`function`) | 1.98 to 2.02 | 1.9912 | ff_hot | extracted | | conv |
| Gain with mismatch, 10 samples (`function_mismatch`) | 1.98 to 2.02 | 1.9925 | tt | extracted | | conv |
| Settling of the 1 V step to 1 mV (`settle`) | 70 ns | 21.2 ns | ss_cold | extracted | 19.7 ns | conv |
| Settling at tt, stretch (`settle_stretch`) | 50 ns | 17.7 ns | tt | extracted | 16.1 ns | conv |
| Power-down release to a settled step (`wake`) | 300 ns | 226.4 ns | ss_hot | extracted | | conv |
| Start-up from zero charge (`startup`) | 300 ns | 226.4 ns | ss_hot | extracted | | startup |
| DC differential gain (`dc_gain`) | 66 dB | 69.69 dB | ff_hot | extracted | 69.65 dB (ss_hot) | loop |
| Differential phase margin (`pm_diff`) | 55 deg | 69.7 deg | ff_hot | extracted | 69.5 deg | loop |
| Common-mode phase margin (`pm_cm`) | 45 deg | 54.2 deg | ff_hot | extracted | 54.5 deg | loop |
| Offset sigma, 30 samples (`offset_sigma`) | 3 mV | 1.02 mV | tt | extracted | | offset |
| Noise at 1 MHz, stretch (`noise_stretch`) | 12 nV/rtHz | 10.9 nV/rtHz | ff_hot | extracted | | noise |
| Power-down current, CLK running (`pd_current`) | 5 uA | 1.85 uA | ff_hot | extracted | | sleep |
| Power (`power`) | 4 mW | 2.84 mW | tt | extracted | | conv |
| Model settling against the transistors (`model_agreement`) | 15 % | 35.7 %, missed | tt | model and extracted | | model |
| Sequencer testbench failures (`logic_bench`) | 0 | 0 | no corner | RTL and netlist | | logic |
| Unknown outputs after reset (`logic_reset`) | 0 | 0 | no corner | RTL and netlist | | logic |
| Setup slack, slow corner, 5 % derate (`flow_setup`) | 0 ns | 2.384 ns | ss -40 C 1.60 V | routed | | flow |
| Hold slack, fast corner, 5 % derate (`flow_hold`) | 0 ns | 0.164 ns | ff -40 C 1.95 V | routed | | flow |
| Routing violations (`flow_route`) | 0 | 0 | | routed | | flow |
| Output common mode 1 us after release from the low state (`latch`) | -10 to 10 mV | 3.25 mV | ss_hot | extracted | | latch |
| First step after READY, from its own edge (`first_step`) | 70 ns | 16.4 ns | ss_hot | extracted | | conv |
| The same with mismatch, 10 samples at ss_cold (`first_step_mismatch`) | 70 ns | 16.7 ns | ss_cold | extracted | | conv |
| Output common mode at the SAR samples, 10 samples at ss_cold (`cm_sample_mismatch`) | -10 to 10 mV | 6.35 mV | ss_cold | extracted | | conv |
| Error after a two-clock reset phase (`reset`) | -1 to 1 mV | -0.40 mV | ss_cold | extracted | | reset |
| The same with mismatch, 10 samples at ss_cold (`reset_mismatch`) | -1 to 1 mV | -0.52 mV | ss_cold | extracted | | reset |
| Error after an input move two clocks before READY (`reset_wake`) | -1 to 1 mV | 0.18 mV | ss_cold | extracted | | reset |
| Stage-1 load VSD above saturation (`load_margin`) | at least 0 mV | 74.5 mV | ff_hot | extracted | | loop |
| Stage-1 cascode VSD above saturation (`cascode_margin`) | at least 0 mV | 82.9 mV | ff_hot | extracted | | loop |

The run ends SIGNOFF OPEN. Its one open row is `model_agreement`. The two-pole model meets it
at ss_cold, ss_hot and ff_hot (3.4, 3.8 and 14.7 %) and misses it at tt (35.7 %) and at
ss_cold_rclow (22.9 %), because the full transistor step carries a common-mode tail that a
differential model leaves out (`doc/design_notes.rst`, "Common-mode tail in the full step").
The row stays listed in `signoff/pending`, which CI prints. The noise stretch row is met at
every corner.

The drawn core alone passes `signoff run signoff/gs_core.toml`: zero DRC errors in the KLayout
deck and in Magic, an LVS match, and 68.69 dB of open-loop gain against 66 dB on its own bench
(`core_dc_gain`, worst of tt, ss_cold and ff_hot). It is 133.9 x 101.4 um
(`doc/img/gs_core_layout.png`). The noise figure is an estimate from `.noise`, because ngspice
has no periodic noise analysis. `doc/crossings.rst` gives the shortest benches at the
crossings of the specification's ranges. Four planted faults are caught: two in circuits
(`cascode_bias_wide`, which moves the model's A0 and fails `pm_cm`, and `miller_cc`, which
fails `pm_diff`), one in the layout (`pair_finger_swap`, caught by LVS in
`signoff/gs_core.toml`) and one in the logic (`seq_ready_early`, which fails `logic_bench`).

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
`doc/crossings.rst`. `make logic` runs the sequencer's testbench and reset test in Icarus, and
`make flow` runs the stock OpenROAD flow on it. After `make signoff`, `make record` copies the
run's figures into `results/`, sweeps the model's step size (`make model-sweep`, into
`results/model_sweep.csv`) and redraws the datasheet's plots in `doc/img/`. `bash .ci/run` is what CI runs. `make conv` and `make test` install the Python packages in
`requirements.txt` first.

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
| RST | CMOS | host reset phase, acts only while READY is high |
| READY | CMOS | high once the wake sequence has finished |

## Operation

While PD is high the bias branch is open, every bias gate is at its off rail, the stage-1
outputs and cascode sources are held at VDD, the outputs are clamped to VCMO and CLK is stopped
at the pin. After PD falls, bias_en rises on the second gated clock edge, amp_en on the twelfth
and READY on the twentieth, about 195 ns later. Every mirror gate is on vbn from BIAS on, so
the ten BIAS clocks let vbn charge before the stage-2 sinks and the CMFB tail are switched in,
and the eight SETTLE clocks let the output common mode come within 75 mV of VCMO. Reset
(rst_int) is RST or not READY, through gates only, so the summing nodes are tied to VCMI, the
stage-1 outputs are shorted and OUTP is shorted to OUTN until both READY is high and RST is
low. OUTP - OUTN is then twice the change of INP - INN since reset.

A reset phase between conversions needs RST high for two clocks (20 ns). The input may move
by up to 0.5 V differential as RST rises, and must then be still for the 20 ns before RST
falls. The same holds in the wake: the input must be still from two clocks before READY. With
that timing the output reads zero within 0.40 mV at every corner (0.52 mV with mismatch at
ss_cold), in the reset testbench of the run above. The input may move again one clock after
RST falls.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file, and the levels above (`gs_core`, `gs_amp`, `gumsettle`) |
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | ngspice testbenches and their post scripts |
| `extract/` | the settling, loop-gain and operating-point extractors |
| `sweeps/` | device sweeps that every size comes from |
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
