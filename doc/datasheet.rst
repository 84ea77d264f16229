gumsettle datasheet
===================

gumsettle is a hard macro for SKY130 on 1.8 V devices. It is a gain-of-two
switched-capacitor stage around a fully differential two-stage OTA, and it
drives the SAR's kit switch and 2 pF sampling capacitor on each side. A 1 V
differential step settles to 1 mV of its final value on those capacitors in
15.9 to 39.1 ns over the corners, a reset phase of two clocks returns the
output to zero within 0.12 mV, and the macro wakes from power-down to a
settled step in 218.2 to 221.3 ns. In power-down it draws 2.07 uA at the fast hot corner. In standby it
keeps its bias on 0.221 mA at tt and returns to a settled step within 96 ns.

Every figure below comes from one run, ``signoff run signoff/gumsettle.toml``,
whose tree and verdict are given in ``results/run.txt``. Its figures were
copied by ``make record`` into ``results/values.csv`` and tabulated by
corner in ``results/``, whose tables are included below. The plots are drawn
from the same run by ``scripts/plot_datasheet.py``, which ``make record``
calls. The OTA core (both stages, Cc, the class-AB sinks with their coupling
capacitors and resistors, the CMFB and the wake holds) ran from its drawn
layout, extracted with capacitance only, in every analog row. The bias
network (with the o1 hold line vbo), the capacitor network and the sequencer ran from their schematics
with junction areas and estimated wire loads, the sequencer as the kit's
standard cells. Rows marked model come from the Python settling model, and
noise figures are estimates from ``.noise``, because ngspice has no periodic
noise analysis.

Block diagram
-------------

::

                Cin 1 pF                       half p shown, half n is its mirror image
   INP ---||---+-- gp --> lvt pair --> o1p --+--> lvt PMOS CS --+-- OUTP --+--> SAR switch + 2 pF
               |                             |                  |          |
   VCMI --S1---+    load steered by the      +-||- gsp -> sink -+          S3 OUTP-OUTN
               |    CMFB, lvt cascode         C_b   |                      clamps to VCMO
               |    xp <----- Cc ---- OUTP          +-- R_b --- vbs        |
               |                                    (bypassed in reset)    res_high_po sense,
               +----------||--- Cf 0.5 pF --------- OUTN                   lag C --> CMFB
   gs_bias:  IBIAS --> vbn vbpc vbs vbo         gs_seq:  CLK PD STBY RST --> bias_en amp_en rst_int READY

Each 1.3 pF compensation capacitor runs from a stage-2 drain to the source of
its own half's cascode, which acts as a common-gate current buffer, so there
is no right-half-plane zero and no nulling resistor. Each stage-2 sink is class
AB. Its gate follows its own half's stage-1 output through a 0.7 pF MIM
capacitor (C_b) and returns through 5 kOhm of res_high_po (R_b) to a
sink-bias line (vbs) that gs_bias drives from a 60 uA branch of its own. A
switch across R_b holds the gate on the line whenever the amplifier is in
reset, so each wake and each reset phase starts with the sinks at their 400 uA
and with no charge left on C_b from the previous output. In a full step the
falling side's sink pulls harder and the rising side's eases, so both sides
slew at the rate that Cc sets. R_b returns each gate within about 20 ns, which
also clears the part of the output swing that reaches the gate through the
sink's drain overlap. The common-mode feedback senses the outputs
through res_high_po resistors and steers the whole of each stage-1 load. The
drawn core is 140.2 x 104.8 um, with one column a side that holds the stage-1
load, its cascode and Cc above the stage-2 device and its sink, and C_b and R_b
below the sink.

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
   * - STBY
     - input
     - CMOS, asynchronous
     - high for standby: bias on, amplifier off, READY low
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
specification's, except the last eight rows, from ``latch`` on, which are the
project's own.

.. include:: ../results/corners.rst

The rows judged at one corner, on mismatch samples or on the sequencer
are given next. Mismatch samples use the PDK's mismatch models with fixed
seeds, and the worst sample is given.

.. include:: ../results/single.rst

The input noise meets the specification's stretch row of 12 nV/rtHz at every
corner (8.0 to 11.4 nV/rtHz), and the other stretch row, settling within
50 ns at tt, is met with 31.2 ns. Three rows of the run are open. The model
misses its 15 % agreement at every corner (29.9 % at ff_hot to 74.4 % at tt),
and the output common mode on the SAR capacitors moves by 18.3 to
32.3 mV in the full step, against the project's own 10 mV row (``cm_step``).
At the output pins it moves by 10.3 to 20.7 mV (``cm_step_pin_mv``). Most of
the difference is the SAR's switch, whose NMOS and PMOS halves conduct
unequally at the two output levels, so the two sampling capacitors lag their
outputs by different amounts while the step slews. On its own that switch puts
12.5 mV at tt and 32 mV at ss_cold on a step with no output common mode
(design notes, "Common mode on the SAR capacitors"). In one of the ten
mismatch samples at ss_cold the output common mode at the first SAR sample
after a wake is 10.1 mV above VCMO, against the project's own 10 mV row
(``cm_sample_mismatch``). The wake's common-mode tail still adds about 4 mV
there (design notes, "Common mode at the first sample"). From the second
sample on, every sample is within 6.5 mV.

Each final value is read once the output has stopped moving. The conversion
testbench holds the first step 550 ns and each full step 400 ns and refuses a
level that still drifts by more than 5 uV/us at its end, and there the gain
at ff_hot is 1.9912. The full step ends in a tail that the sink gates leave
while R_b returns them, about 1.4 mV from 15 to 25 ns after the edge at tt and
ss_cold, which sets the settling time there.

At the crossings of the supply and temperature ranges the conversion
testbench settles the full step in 20.2 to 36.6 ns and the first step in 8.0
to 16.3 ns, and wakes in 218.0 to 226.3 ns, with gains of 1.9902 to 1.9935.
The crossings are tt at 1.98 V and -20 and 105 C (31.6 and 20.2 ns), ff at
1.98 V and -20 C (36.6 ns), ss at 1.98 V and 105 C with high passives
(20.9 ns), and ff at 1.62 V at -20 C with low passives and at 105 C (31.4 and
34.7 ns). Every row of the conversion testbench is met there except
``cm_step`` (16.4 to 24.4 mV). These runs were made by ``signoff sim
crossings/crossings.toml conv --corner CORNER --samples 0`` at commit
f2cbf19, with the core extracted.

.. image:: img/step_response.png
   :width: 70 %

The plot above shows the 1 V rise on the SAR capacitors at each corner in the
conversion testbench, and its error against the 1 mV band.

.. image:: img/loop_gain.png
   :width: 95 %

The loop gains above were measured by voltage and current injection between
each stage-2 drain and its output at the hold-phase operating point. Below
about 10 kHz the 100 MOhm bench returns of the summing nodes cut the
differential loop.

.. image:: img/noise_density.png
   :width: 70 %

The noise above is referred to INP - INN at the hold-phase operating point.
It includes the thermal noise of R_b, which reaches each sink gate whole below
the corner of R_b against C_b and the gate, near 20 MHz.

Bias current
------------

The macro is specified with 20 uA into IBIAS. You can run it on another
reference current, for example on less when your SAR converts more slowly,
within the range that the table below shows. It gives the conversion and noise
testbenches at 10, 15, 20, 25 and 30 uA at tt and at ss_cold. Each of these
corners keeps the process, supply, temperature and passives of its locked
corner and changes only the reference current (``sweeps/ibias.toml``). The OTA
core ran from its extracted layout and the bias network, the capacitor network
and the sequencer from their schematics, as in the sign-off run. Every step is
settled against its final value, as in the sign-off run.

``make ibias`` runs the 20 simulations, two at a time and outside CI, and
writes the table below, ``results/ibias.csv`` with every figure of each run,
and the plot. ``make ibias-redraw`` redraws all three from the runs in
``build/ibias`` without simulating. The line above the table names the commit
the runs were made on. The remarks give every row of the specification that a
run missed at its corner and, where a testbench gave no value, the reason that
its post script printed.

.. include:: ../results/ibias.rst

.. image:: img/ibias.png
   :width: 80 %

In this sweep the conversion testbench gives no figures at 10 uA at either
corner. Its post script refuses the run because the sink-bias line still
moves by more than 1 mV just before READY (1.37 mV at tt and 6.24 mV at
ss_cold), so the line has not recovered from the amp_en edge by the end of the
eight SETTLE clocks. The macro is therefore not characterised at 10 uA. From
15 to 30 uA every row of the conversion testbench is met at both corners,
except ``cm_step``, which is open at 20 uA as well, and the power row at tt at
30 uA (4.34 mW against 4 mW). The full step settles faster on less current,
because the tail that the sink gates leave grows with the sinks'
transconductance: 15.5, 31.2, 36.0 and 37.8 ns at tt and 16.8, 39.1, 42.2
and 43.8 ns at ss_cold for 15, 20, 25 and 30 uA. The noise at 1 MHz rises
from 9.1 to 9.8 nV/rtHz at tt going from 20 to 15 uA.

The static output common mode moves with the reference current. At the SAR
samples of the conversion testbench (worst of three) it is -3.6, -1.2, +4.3
and +9.5 mV from VCMO at tt and +2.9, +5.8, +10.9 and +17.2 mV at ss_cold,
for 15, 20, 25 and 30 uA. At 30 uA at ss_cold the noise testbench refuses its
operating point, whose output common mode is 13.4 mV off VCMO against its
10 mV window, so it gives no noise figure there. The project's common-mode
rows are judged at 20 uA only.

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
   * - BIAS, standby
     - STBY high with PD low, at once
     - on
     - on
     - off
     - forced on
     - 0
   * - SETTLE
     - 12th edge, or 3rd edge after STBY falls
     - on
     - released
     - on
     - forced on
     - 0
   * - RUN
     - 20th edge, or 7th edge after STBY falls
     - on
     - released
     - on
     - follows RST
     - 1

READY rises on the 20th rising CLK edge after PD falls while CLK is low. When
PD falls while CLK is high, the gated clock rises with PD's release. The RTL
counts that edge and the netlist does not, so READY can come on the 19th edge.
Both are accepted by the sequencer testbench. At 100 MHz the wake from the PD
release to the first step settled within 1 mV of its final value is 218.2 to
221.3 ns over the corners (``wake`` and ``startup``), against 300 ns. The stage-1 tail is
switched in series with the pair by amp_en, like the stage-2 sinks, so no
tail current flows in BIAS.

From BIAS on, the stage-1 outputs are held on vbo, which the 10 uA replica
brings down from VDD in about 0.5 us, so in a wake they still start well above
their running level. At amp_en each stage-1 output falls, and through C_b and
the closed bypass it pulls on the sink-bias line. The line droops by 93 mV at
ff_hot to 242 mV at ss_cold and is back within 5 mV of its level at READY 11
to 46 ns after the edge, while vbn moves by 34 to 44 mV (``vbs_droop_mv``,
``vbs_recovery_ns`` and ``vbn_droop_mv`` of the conversion testbench). The
output common mode is 26 to 70 mV above VCMO at READY (86 mV at ss_cold after
the supply ramp), and the first step settles in 8.2 to 11.3 ns from its own
edge (``first_step`` and the start-up testbench), against 15.9 to 39.1 ns for
the later steps.

Power-down
----------

Hold PD high while VDD ramps and between bursts. PD acts at once, without
the clock. It opens the IBIAS branch, pulls every bias gate to its off rail,
holds the stage-1 outputs, the CMFB's load gates and the cascode sources at
VDD through their hold lines, clamps the outputs to VCMO and stops CLK at the
sequencer's pin, so CLK may keep running. STBY has no effect while PD is high.
The supply current is then 2.07 uA at ff_hot and a few nA at the cold
corners, with CLK running, the same with STBY low and high (the sleep
testbench measures both). The sink-bias line is pulled to VSS with the other NMOS bias gates,
and the R_b bypass, closed in SLEEP, takes the sink gates with it.

Standby
-------

Raise STBY, with PD low, to stop the amplifier between bursts while the bias
keeps running. STBY acts at once: amp_en and READY fall, the stages and the
CMFB are switched off, the outputs are clamped to VCMO and the reset is forced
on. The stage-1 outputs and the CMFB's load gates are held on vbo, which a
10 uA replica of a stage-2 half at its density and with its header keeps near
their running level, and the cascode sources are held on vbpc, which leaves
the cascodes off. Each C_b therefore keeps its running charge, and the loads
restart near their running current. The sequencer rests in BIAS with READY
low, and the BIAS count completes its ten clocks if STBY comes during a wake.

When STBY falls it passes a two-flop synchroniser like PD's release. amp_en
rises on the third rising CLK edge after STBY falls and READY on the seventh,
after a SETTLE of four clocks, so READY comes 60 to 70 ns after the release
at 100 MHz. RST and READY keep their meaning. The input may move during
standby and must be still from two clocks before READY, as in a wake. PD
overrides STBY in every state, a wake with STBY still high rests in BIAS, and
a STBY pulse of any width, even shorter than a clock, is followed by a full
release.

The standby testbench runs a wake and one step, raises STBY, holds it for
about 1 us with CLK running and releases it 1 ns after a rising CLK edge, the
latest phase for the synchroniser. The input moves just after both STBY
edges, and the measured step, to +0.5 V out, comes 1.5 clocks after READY.
The release time runs from the STBY fall to that step settled within 1 mV on
the SAR capacitors. The shift of C_b is the change of the voltage across it
between RUN and the end of standby, on the worse side.

.. list-table::
   :header-rows: 1

   * - Corner
     - Standby current
     - READY after release
     - Release to a settled step
     - Step from its own edge
     - Common mode at READY
     - Shift of C_b
   * - tt
     - 0.221 mA
     - 69.6 ns
     - 92.5 ns
     - 8.5 ns
     - -7.2 mV
     - 7.0 mV
   * - ss_cold
     - 0.210 mA
     - 69.9 ns
     - 94.1 ns
     - 10.1 ns
     - 28.4 mV
     - -7.9 mV
   * - ss_hot
     - 0.214 mA
     - 69.9 ns
     - 95.7 ns
     - 11.7 ns
     - 25.5 mV
     - -13.5 mV
   * - ff_hot
     - 0.235 mA
     - 69.5 ns
     - 93.3 ns
     - 9.3 ns
     - 1.6 mV
     - -25.9 mV
   * - ss_cold_rclow
     - 0.210 mA
     - 69.9 ns
     - 93.8 ns
     - 9.8 ns
     - 18.2 mV
     - -7.0 mV

The limits are 0.25 mA at tt (``standby_current``) and 130 ns at every
corner (``standby_release``). The standby current follows IBIAS: at tt it is
0.182 mA with 16 uA and 0.259 mA with 24 uA into the pin (``doc/crossings.rst``). With ten mismatch samples at ss_cold the release
takes 93.5 to 94.8 ns (``standby_release_mismatch``), with the common mode
14 to 45 mV off VCMO at READY. The common mode at READY is within 10 mV only
at tt and ff_hot. The cascode sources restart 0.3 to 0.5 V below their
running level, so the loads first charge Cc, and in a run on the schematic
core at ss_cold the common mode rose to 1.13 V within 10 ns of amp_en before
the loop brought it back. At the SAR sample 140 ns after the released step's
edge the common mode is within 4.9 mV of VCMO at every corner (nominal runs).

At the STBY rise each stage-1 output dips by 0.3 to 0.4 V as the stages
switch off, and the hold line brings it back within 10 mV in 210 to 330 ns. A short standby is still
released as fast: with 96 ns of standby the testbench gave 93.2 ns at ss_cold
and 93.9 ns at tt, with the common mode 8.6 and -3.3 mV off VCMO at READY
(runs of the standby testbench with the shorter standby, outside the
sign-off, on the circuit with R_b at 300 kOhm and read 150 ns after the edge,
which leaves out the sinks' slow tail).

Driving RST and reading READY
-----------------------------

The internal reset is RST or not READY, through gates only. Until READY rises
the summing nodes are tied to VCMI, the stage-1 outputs are shorted and OUTP
is shorted to OUTN. After READY, RST high starts a reset phase and RST low
ends it, with no clock delay. The input may move one clock after RST falls.
OUTP - OUTN is then twice the change of INP - INN since the reset ended, and
you should sample it on the SAR capacitors at least 41 ns after the input
edge, by which time every step of the recorded run, mismatch samples
included, was within 1 mV of its final value. RST may fall before READY, because the reset is held
until READY. The testbenches release RST at READY and step the input 1.5
clocks later.

The shortest reset phase is two clocks, RST high for 20 ns. The input may
move by up to 0.5 V differential as RST rises, and it must be still for the
20 ns before RST falls. A move during the wake follows the same rule, with
READY in place of the RST fall: the input must be still from two clocks
before READY. The reset testbench moves the input by +0.25, +0.5 and -0.5 V
at the rising edge of a 20 ns reset phase, each after 60 ns near -0.5 V out,
and by -0.5 V at the edge of a fourth phase that follows a 1 us hold at
+0.5 V out. It also moves the input by 0.5 V two clocks before READY. Each
output is read 60 ns later with the input still, against the output after a
120 ns reset.

.. list-table::
   :header-rows: 1

   * - Corner
     - +0.25 V move
     - +0.5 V move
     - -0.5 V move
     - -0.5 V move after a 1 us hold
     - Move in the wake
     - Summing-node difference at the RST fall
     - A_r
   * - tt
     - -0.0003 mV
     - -0.0003 mV
     - -0.0001 mV
     - -0.0003 mV
     - -0.0017 mV
     - 0.0000 mV
     - 0.066
   * - ss_cold
     - -0.105 mV
     - -0.106 mV
     - -0.111 mV
     - 0.105 mV
     - 0.046 mV
     - -0.019 mV
     - 0.293
   * - ss_hot
     - -0.0013 mV
     - -0.0016 mV
     - -0.0003 mV
     - 0.0020 mV
     - -0.0021 mV
     - 0.0005 mV
     - 0.223
   * - ff_hot
     - -0.0006 mV
     - -0.0006 mV
     - -0.0004 mV
     - -0.0005 mV
     - -0.0017 mV
     - -0.0001 mV
     - 0.040
   * - ss_cold_rclow
     - -0.016 mV
     - -0.016 mV
     - -0.014 mV
     - 0.013 mV
     - 0.0008 mV
     - 0.0025 mV
     - 0.284

With 10 mismatch samples at ss_cold the worst error is 0.22 mV, each sample
taken against its own output after the long reset. In reset the amplifier
keeps a gain A_r from the summing-node difference to OUTP - OUTN, which the
testbench measures with a small bench current into the summing nodes during
the long reset. S1 (36 um of lvt PMOS) gives a reset time constant near
1.4 ns at ss_cold. The R_b bypass is closed through every reset phase, so a
long hold at full scale leaves no charge on C_b that the next sample sees.

Sequencer
---------

The sequencer (``rtl/gs_seq.sv``) has a 2-flop synchroniser for PD's release,
a second one for STBY's release that PD or STBY sets at once, a 4-bit BIAS
count and a SETTLE count, all clocked through a kit AND gate that stops CLK
while PD is high. Its self-checking testbench compares the RTL and the
synthesised netlist with a model of the state table through PD pulses in
every state, PD glitches shorter than a clock, RST around READY, a stopped
clock, STBY pulses in every state and at each state change, STBY and PD
together in both orders, STBY glitches shorter than a clock, RST around READY
after a standby and fixed-seed random pulses of all three inputs, with no
failure. The reset test finds no unknown output after PD or from power-up
with every flop and input unknown, also with STBY pulsed from RUN and held
through a PD pulse. The stock OpenROAD flow places and routes it on
sky130hd in a 50 x 50 um die with no routing violation. Setup is timed on the
ss -40 C 1.60 V view and hold on the ff -40 C 1.95 V view, each on its own
extraction with a 5 % derate, and both slacks are positive (table above). The
PDK's fastest view is characterised at 1.95 V, under the 1.98 V top of the
supply range.

Settling model
--------------

The model (``model/amplifier.py``) treats the stage as a two-pole loop with
finite gain, offset and white input noise, and moves the output at a rate set
by the first stage's measured large-signal curve of the lagged error. Its
parameters come from testbenches of the blocks at each corner, in the same run
as the transistor step it is compared with. The loop gain at the hold point
gives A0, beta and both poles, a DC sweep of the first stage's output current
against the gate difference at the hold point gives the curve, an open-loop
step of the pair gates gives the slew rate, and the noise testbench gives the
density. The table gives the parameters and the comparison.

.. include:: ../results/model_parameters.rst

The model bench also runs three other forms on the same data and prints each
one's error: two poles with a hard slew limit, the current buffer's zero
fitted with both poles over 0.3 to 3 times the crossover, and the curve with
that zero. The curve gives the smallest error at the worst corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Two poles
     - Curve (judged)
     - Zero
     - Curve and zero
   * - tt
     - 31.59 ns
     - 77.6 %
     - 74.4 %
     - 77.6 %
     - 74.4 %
   * - ss_cold
     - 40.15 ns
     - 70.1 %
     - 68.9 %
     - 70.1 %
     - 68.9 %
   * - ss_hot
     - 37.59 ns
     - 63.2 %
     - 61.4 %
     - 64.6 %
     - 62.6 %
   * - ff_hot
     - 16.26 ns
     - 34.2 %
     - 29.9 %
     - 34.2 %
     - 29.9 %
   * - ss_cold_rclow
     - 27.37 ns
     - 65.6 %
     - 63.7 %
     - 65.6 %
     - 63.7 %

The fit finds a zero inside its band only at ss_hot (315 MHz). The model
misses its 15 % at every corner and is the faster one at each. The transistor
step ends in the tail that the sink gates leave while R_b returns them, about
1.4 mV for some 30 ns at tt and the slow corners, and no form of the model
describes the gate network (design notes, "Slow tail of the sink gates").

``make model-sweep`` sweeps the model's step size on the same run
(``results/model_sweep.csv``). The 2 mV steps settle to 1 mV in 1.4 to 1.9 ns
and the full 1 V step in 8.1 to 14.5 ns, rising and falling alike.

.. image:: img/model_sweep.png
   :width: 70 %
