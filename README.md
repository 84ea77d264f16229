# gumsettle

gumsettle is a hard macro for an inference accelerator in SKY130 on 1.8 V devices. It is a
gain-of-two switched-capacitor stage around a fully differential two-stage OTA, and it drives the
2 pF per-side sampling capacitors of a 10-bit SAR. A 1 V differential step settles to 1 mV on
the SAR capacitors in 15.6 to 19.1 ns over the corners, and the macro sleeps between inference
bursts on 1.4 uA at the fast hot corner (both from the schematic, see Results). It runs from
1.62 to 1.98 V and from -20 to 105 C.

The first stage is an nfet_01v8_lvt pair with pfet_01v8_lvt loads under lvt cascodes. Each
compensation capacitor runs from a stage-2 drain to the source of its own half's cascode, so the
cascode acts as a common-gate current buffer and there is no right-half-plane zero and no nulling
resistor. The common-mode feedback senses the outputs through res_high_po resistors and steers a
quarter of each stage-1 load. A small sequencer wakes the amplifier in a fixed order.

```
               Cin 1 pF                        half p shown, half n is its mirror image
  INP ---||---+-- gp --> lvt pair --> o1p --> lvt PMOS CS --+-- DRP = OUTP --+--> SAR switch + csar
              |          lvt load + CMFB share               |               |
  VCMI --S1---+          lvt cascode, xp <------ Cc ---------+       S3 OUTP-OUTN, clamps to VCMO
              |                       o1p --EQ-- o1n                         |
              +-------------||--- Cf 0.5 pF ---------- OUTN        res_high_po sense --> CMFB
  gs_bias:  IBIAS --> vbn vbp vbpc              gs_seq:  CLK PD RST --> bias_en amp_en rst_int READY
```

## Results

Every figure below comes from the schematic with junction areas and estimated wire loads. No
layout is drawn yet, so no figure is from an extracted layout, and no figure comes from a model.
All were made by `signoff run signoff/gumsettle.toml`, whose rows are the specification's.
The worst corner is given for rows judged at every corner.

| Row | Limit | Worst | Corner | Bench |
|---|---|---|---|---|
| Gain, whole circuit woken and reset (`function_tt`) | 1.98 to 2.02 | 1.9969 | tt | conv |
| Gain at every corner (`function`) | 1.98 to 2.02 | 1.9966 | ss_hot | conv |
| Gain with mismatch, 10 samples (`function_mismatch`) | 1.98 to 2.02 | 1.9959 | tt | conv |
| Settling of the 1 V step to 1 mV (`settle`) | 70 ns | 19.1 ns | ff_hot | conv |
| Settling at tt, stretch (`settle_stretch`) | 50 ns | 15.6 ns | tt | conv |
| Power-down release to a settled step (`wake`) | 300 ns | 209 ns | ss_cold | conv |
| Start-up from zero charge (`startup`) | 300 ns | 200 ns | ss_cold | startup |
| DC differential gain (`dc_gain`) | 66 dB | 69.2 dB | ss_hot | loop |
| Differential phase margin (`pm_diff`) | 55 deg | 67.3 deg | ff_hot | loop |
| Common-mode phase margin (`pm_cm`) | 45 deg | 53.6 deg | ff_hot | loop |
| Offset sigma, 30 samples (`offset_sigma`) | 3 mV | 1.71 mV | tt | offset |
| Noise at 1 MHz, stretch (`noise_stretch`) | 12 nV/rtHz | 19.3 nV/rtHz, missed | ss_hot | noise |
| Power-down current, CLK running (`pd_current`) | 5 uA | 1.40 uA | ff_hot | sleep |
| Power (`power`) | 4 mW | 2.08 mW | tt | conv |

The noise figure is an estimate from `.noise`, because ngspice has no periodic noise analysis.
The model, the sequencer's logic bench and flow, and the drawn core are not built yet. Their rows
and every other open item are listed in `signoff/pending`, which CI prints.

## Setting up

You need the tools that come with the chip machine (ngspice, Yosys with read_slang, the SKY130
PDK under `$PDK_ROOT`) and the sign-off command `signoff`. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list, and it is not a sign-off.

Run the conversion bench at the typical corner and print its table:

    make conv

Run the tests:

    make test

`make build` synthesises the sequencer to `build/gs_seq.spice`. `make bench BENCH=loop
CORNER=ss_hot` runs one bench at one corner, `make sweeps` runs the device sweeps behind every
size and redraws `doc/img/device_sweeps.png`, and `make signoff` runs the whole sign-off.
`bash .ci/run` is what CI runs. `make conv` and `make test` install the Python packages in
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
at the pin. After PD falls, bias_en rises on the second gated clock edge, amp_en on the sixth
and READY on the tenth, about 95 ns later. Reset (rst_int) is RST or not READY, through gates
only, so the summing nodes are tied to VCMI, the stage-1 outputs are shorted and OUTP is shorted
to OUTN until both READY is high and RST is low. The input may move one clock after RST falls.
OUTP - OUTN is then twice the change of INP - INN since reset.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a file, and the levels above (`gs_core`, `gs_amp`, `gumsettle`) |
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | ngspice testbenches and their post scripts |
| `extract/` | the settling, loop-gain and operating-point extractors |
| `sweeps/` | device sweeps that every size comes from |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | the design review, design notes and plots |
| `tests/` | unit tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
