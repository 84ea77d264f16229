gumsettle datasheet
===================

gumsettle is a hard macro for SKY130 on 1.8 V devices. It is a gain-of-two
switched-capacitor stage around a fully differential two-stage OTA, and it
drives the SAR's kit switch and 2 pF sampling capacitor on each side. A 1 V
differential step settles to 1 mV on those capacitors in 13.0 to 21.2 ns over
the corners, a reset phase of two clocks returns the output to zero within
0.4 mV, and the macro wakes from power-down to a settled step in under
230 ns. In power-down it draws 1.85 uA at the fast hot corner.

Every figure below comes from one run, ``signoff run signoff/gumsettle.toml``,
whose tree and verdict are given in ``results/run.txt``. Its figures were
copied by ``make record`` into ``results/values.csv`` and tabulated by
corner in ``results/``, whose tables are included below. The plots are drawn
from the same run by ``scripts/plot_datasheet.py``, which ``make record`` calls. The OTA core (both stages, Cc, the CMFB and the wake holds) ran from
its drawn layout, extracted with capacitance only, in every analog row. The
bias network, the capacitor network and the sequencer ran from their
schematics with junction areas and estimated wire loads, the sequencer as
the kit's standard cells. Rows marked model come from the Python settling
model, and noise figures are estimates from ``.noise``, because ngspice has no
periodic noise analysis. The plots were not redrawn for this run. They come
from the run recorded at bf2de09, on the circuit before the stage-1 and reset
switches were resized, and each says so below.

Block diagram
-------------

::

                Cin 1 pF                       half p shown, half n is its mirror image
   INP ---||---+-- gp --> lvt pair --> o1p --> lvt PMOS CS --+-- OUTP --+--> SAR switch + 2 pF
               |          load steered by the CMFB            |          |
   VCMI --S1---+          lvt cascode, xp <------ Cc ---------+   S3 OUTP-OUTN, clamps to VCMO
               |                      o1p --EQ-- o1n                     |
               +----------||--- Cf 0.5 pF --------- OUTN      res_high_po sense, lag C --> CMFB
   gs_bias:  IBIAS --> vbn vbpc                 gs_seq:  CLK PD RST --> bias_en amp_en rst_int READY

Each compensation capacitor runs from a stage-2 drain to the source of its
own half's cascode, which acts as a common-gate current buffer, so there is
no right-half-plane zero and no nulling resistor. The common-mode feedback
senses the outputs through res_high_po resistors and steers the whole of each
stage-1 load. The drawn core is 133.9 x 101.4 um, with one column a side
that holds the stage-1 load, its cascode and Cc above the stage-2 device and
its sink.

.. image:: img/gs_core_layout.png
   :width: 80 %

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - supply and ground
   * - IBIAS
     - input
     - 20 uA into the pin
     - bias reference, opened in power-down
   * - VCMI
     - input
     - 0.9 V
     - summing-node reset level and input common mode
   * - VCMO
     - input
     - 0.8 V
     - output common mode
   * - INP, INN
     - input
     - 0.9 V, +-0.25 V each
     - signal in
   * - OUTP, OUTN
     - output
     - 0.8 V, +-0.25 V each
     - signal out to the SAR switches
   * - CLK
     - input
     - CMOS, 100 MHz
     - sequencer clock, may run in power-down
   * - PD
     - input
     - CMOS, asynchronous
     - high for power-down, and high while VDD ramps
   * - RST
     - input
     - CMOS
     - host reset phase, acts only while READY is high
   * - READY
     - output
     - CMOS
     - high once the wake sequence has finished

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Junction temperature
     - -20 to 105 C
   * - Bias reference
     - 20 uA into IBIAS
   * - References
     - VCMI 0.9 V, VCMO 0.8 V, each through 200 Ohm
   * - Inputs and clock
     - from 200 Ohm with 200 ps edges, CLK at 100 MHz
   * - Load on each output
     - the SAR's lvt transmission gate and a 2 pF cap_mim_m3_1

The rows are judged at five corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -20 C
     - high
   * - ss_hot
     - ss
     - 1.62 V
     - 105 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 105 C
     - low
   * - ss_cold_rclow
     - ss
     - 1.62 V
     - -20 C
     - low

Electrical characteristics
--------------------------

The figures at every corner are given below. Each limit is the
specification's, except the last two rows, which are the project's own.

.. include:: ../results/corners.rst

The rows judged at one corner, on mismatch samples or on the sequencer
are given next. Mismatch samples use the PDK's mismatch models with fixed
seeds, and the worst sample is given.

.. include:: ../results/single.rst

The input noise meets the specification's stretch row of 12 nV/rtHz at every
corner (7.9 to 10.9 nV/rtHz), and the other stretch row, settling within
50 ns at tt, is met with 17.7 ns. The model misses its 15 % agreement at tt
(35.7 %) and ss_cold_rclow (22.9 %), the one open row of the run.

.. image:: img/step_response.png
   :width: 70 %

The plot above shows the 1 V rise on the SAR capacitors at each corner in the
conversion testbench, and its error against the 1 mV band, on the earlier
circuit (run at bf2de09).

.. image:: img/loop_gain.png
   :width: 95 %

The loop gains above were measured by voltage and current injection between
each stage-2 drain and its output at the hold-phase operating point, on the
earlier circuit (run at bf2de09). Below about 10 kHz the 100 MOhm bench
returns of the summing nodes cut the differential loop.

.. image:: img/noise_density.png
   :width: 70 %

The noise above is referred to INP - INN at the hold-phase operating point,
on the earlier circuit (run at bf2de09), which gave 14.3 to 19.6 nV/rtHz at
1 MHz.

Wake timing
-----------

.. list-table::
   :header-rows: 1

   * - State
     - Entered
     - Bias
     - Holds and clamps
     - Amplifier
     - Reset
     - READY
   * - SLEEP
     - PD high, at once
     - off, branch open
     - on
     - off
     - forced on
     - 0
   * - BIAS
     - 2nd gated CLK edge after PD falls
     - on
     - on
     - off
     - forced on
     - 0
   * - SETTLE
     - 12th edge
     - on
     - released
     - on
     - forced on
     - 0
   * - RUN
     - 20th edge
     - on
     - released
     - on
     - follows RST
     - 1

READY rises on the 20th rising CLK edge after PD falls while CLK is low. When
PD falls while CLK is high, the gated clock rises with PD's release. The RTL
counts that edge and the netlist does not, so READY can come on the 19th edge.
Both are accepted by the sequencer testbench. At 100 MHz the wake from the PD
release to the first step settled within 1 mV is 221.2 to 226.4 ns over the
corners (``wake`` and ``startup``), against 300 ns. The stage-1 tail is
switched in series with the pair by amp_en, like the stage-2 sinks, so no
tail current flows in BIAS.

Power-down
----------

Hold PD high while VDD ramps and between bursts. PD acts at once, without
the clock. It opens the IBIAS branch, pulls every bias gate to its off rail,
holds the stage-1 outputs and cascode sources at VDD, clamps the outputs to
VCMO and stops CLK at the sequencer's pin, so CLK may keep running. The supply
current is then 1.85 uA at ff_hot and a few nA at the cold corners, with CLK
running. The first step after a wake settles like the later ones (11.2 to
16.4 ns, ``first_step``).

Driving RST and reading READY
-----------------------------

The internal reset is RST or not READY, through gates only. Until READY rises
the summing nodes are tied to VCMI, the stage-1 outputs are shorted and OUTP
is shorted to OUTN. After READY, RST high starts a reset phase and RST low
ends it, with no clock delay. The input may move one clock after RST falls.
OUTP - OUTN is then twice the change of INP - INN since the reset ended, and
you should sample it on the SAR capacitors at least 22 ns after the input
edge at every corner. RST may fall before READY, because the reset is held
until READY. The testbenches release RST at READY and step the input 1.5
clocks later.

The shortest reset phase is two clocks, RST high for 20 ns. The input may
move by up to 0.5 V differential as RST rises, and it must be still for the
20 ns before RST falls. A move during the wake follows the same rule, with
READY in place of the RST fall: the input must be still from two clocks
before READY. The reset testbench moves the input by +0.25, +0.5 and -0.5 V
at the rising edge of a 20 ns reset phase, and by 0.5 V two clocks before
READY, then reads the output 60 ns later with the input still, against the
output after a 400 ns reset.

.. list-table::
   :header-rows: 1

   * - Corner
     - +0.25 V move
     - +0.5 V move
     - -0.5 V move
     - Move in the wake
     - Summing-node difference at the RST fall
     - A_r
   * - tt
     - -0.0004 mV
     - -0.0004 mV
     - 0.0000 mV
     - -0.0039 mV
     - 0.0000 mV
     - 0.065
   * - ss_cold
     - -0.300 mV
     - -0.268 mV
     - -0.400 mV
     - 0.183 mV
     - -0.058 mV
     - 0.249
   * - ss_hot
     - -0.031 mV
     - -0.029 mV
     - -0.037 mV
     - 0.006 mV
     - -0.006 mV
     - 0.217
   * - ff_hot
     - -0.0017 mV
     - -0.0017 mV
     - -0.0013 mV
     - -0.0053 mV
     - 0.0000 mV
     - 0.040
   * - ss_cold_rclow
     - -0.058 mV
     - -0.051 mV
     - -0.074 mV
     - 0.024 mV
     - -0.011 mV
     - 0.249

With 10 mismatch samples at ss_cold the worst error is -0.52 mV, each sample
taken against its own output after the long reset. In reset the amplifier
keeps a gain A_r from the summing-node difference to OUTP - OUTN, which the
testbench measures with a small bench current into the summing nodes during
the long reset. S1 (36 um of lvt PMOS) gives a reset time constant near
1.4 ns at ss_cold.

Sequencer
---------

The sequencer (``rtl/gs_seq.sv``) is a 2-flop synchroniser for PD's release
and a 5-bit count, clocked through a kit AND gate that stops CLK while PD is
high. Its self-checking testbench compares the RTL and the synthesised
netlist with a model of the state table through PD pulses in every state, PD
glitches shorter than a clock, RST around READY and a stopped clock, with no
failure. The reset test finds no unknown output after PD or from power-up
with every flop unknown. The stock OpenROAD flow places and routes it on
sky130hd in a 50 x 50 um die with no routing violation. Setup is timed on the
ss -40 C 1.60 V view and hold on the ff -40 C 1.95 V view, each on its own
extraction with a 5 % derate, and both slacks are positive (table above). The
PDK's fastest view is characterised at 1.95 V, under the 1.98 V top of the
supply range.

Settling model
--------------

The model (``model/amplifier.py``) treats the stage as a two-pole loop with
slew, finite gain, offset and white input noise. Its parameters come from
testbenches of the blocks at each corner, in the same run as the transistor
step it is compared with: the loop gain at the hold point gives A0, beta and
both poles, an open-loop step of the pair gates gives the slew rate, and the
noise testbench gives the density. The table gives the parameters and the
comparison.

.. include:: ../results/model_parameters.rst

The model agrees with the transistors within 15 % at ss_cold, ss_hot and
ff_hot (3.4, 3.8 and 14.7 %) and misses at tt (35.7 %) and ss_cold_rclow
(22.9 %). The transistors' full step carries a common-mode tail that a
differential model leaves out (design notes, "Common-mode tail in the full
step" and "Two poles against the transistor step").

``make model-sweep`` sweeps the model's step size on the same run
(``results/model_sweep.csv``). The 2 mV steps settle to 1 mV in 2.2 to 2.8 ns
and the full 1 V step in 11.4 to 20.5 ns, rising and falling alike. The plot
below shows the same sweep on the earlier circuit (run at bf2de09).

.. image:: img/model_sweep.png
   :width: 70 %
