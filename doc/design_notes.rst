Design notes
============

Each note gives a failure met while the first cut was designed, its cause and
its fix. Every figure comes from the schematic, simulated with
``signoff sim signoff/gumsettle.toml BENCH --corner CORNER`` unless the note
says otherwise.

Header drops set the load currents
----------------------------------

The first operating point had both outputs at 0 V. The bias header (4 um)
dropped 87 mV at 100 uA while the stage-1 header (40 um) dropped 12 mV, so
each stage-1 load saw 75 mV more VSG than the diode that set it and ran 27 %
above its ratio. The CM loop then ran out of range. Every header now runs at
2 uA/um, because a diode and the load it sets must see the same drop.

Reference VDS against the tail
------------------------------

With a plain diode reference at 0.72 V of VDS and the cascoded bias branches
at 0.15 V, the branches carried 11 % less than the reference and the output
common mode sat 35 to 39 mV above VCMO at tt. The reference is now a
wide-swing cascode whose VDS is set near the 0.25 V of the stage-1 tail, and
each PMOS bias diode sits above a replica of the cascode it biases, so it runs
at the load's own VSD.

Stage-1 gain
------------

The first stage gave 36.7 dB and the amplifier 65.3 dB at tt, under the
66 dB row. The cascodes at L = 0.35 um had gm/gds of 12, and the loads ran at
0.22 V of VSD, at the edge of saturation. The cascodes went to L = 0.5 um, the
cascode bias diode to 25 times the cascode density (load VSD 0.27 V at tt),
and the stage-2 PMOS to L = 1 um (gm/gds 72 against 37 at 0.7 um). The
amplifier now gives 69.2 to 70.6 dB over the four corners (loop bench).

CMFB poles at the CM crossover
------------------------------

Two poles of the CMFB path sat near the CM crossover. The CMFB share devices
at L = 1 um loaded the diode node so that pm_cm was 42 deg at tt. After they
went to L = 0.5 um the sense divider was next. Its 50 fF bypass against about
0.3 pF of pair gate made a lag doublet around 5 to 16 MHz, and with the 0.8 pF
Cc pm_cm fell to 35 deg at tt. The bypass is now 0.25 pF a side, about six
times the gate load of the 20/0.5 um CMFB pair, and pm_cm is 53.6 to 72.8 deg
over the corners.

Static CM error at ff_hot
-------------------------

The CM loop leaves an error equal to the load-to-pair current mismatch over
G_cm. At ff_hot the output common mode sat 18 mV below VCMO, past the 10 mV
operating-point check. The CMFB header ran at 4.6 uA/um against 2 uA/um for
the stage-1 header, so the share device carried 12 % more than its diode, and
the CMFB tail was mirrored through an uncascoded branch that ran 15 % high.
The CMFB tail is now mirrored from vbn like the stage-1 tail, the headers match,
the reference VDS tracks the tail, and the fixed loads are 3.03 times their
diode, which centres the error. It is +6.6 mV at ss_cold, -6.6 mV at ff_hot
and within 1 mV at tt and ss_hot, so 3.4 mV of the check remains.

Gain set by MIM edges
---------------------

Cin was drawn as one 22.4 um square and Cf as one 15.8 um square. The MIM edge
bias in the model moves that ratio by up to 0.4 % across the cap corners,
a fifth of the gain window. Cin is now two Cf units, so the ratio is exactly
two at every corner.

Oversized compensation
----------------------

With Cc at 1.3 pF the differential margin was 86 to 93 deg and a 1 V step
settled in 32 ns at tt and 42 ns at ss_hot. Such a margin also hides a Cc
placed on the stage-1 output by mistake, which measured 63 deg. Cc is now
0.8 pF. The margin is 67 to 82 deg, the step settles in 15.6 to 19.1 ns, and
the misplaced Cc falls to 48.9 deg at ff_hot and 51.7 deg at tt.

Sense resistors a fifth of their value
--------------------------------------

The sense resistors were first drawn 35 um long for 200 kOhm, from a sheet
resistance taken for res_xhigh_po. res_high_po_0p35 is about 360 Ohm a
square, so each was 36 kOhm, under the 100 kOhm that keeps the sense off the
stage-2 output. Each is now 196 um long, 196 kOhm in a DC run at tt.

Start-up release detection
--------------------------

The start-up testbench raises PD with the supply ramp, and the first post
script took that rise as a second release and refused the run. It now counts
only falling moves of PD as releases.

Noise above the stretch row
---------------------------

The noise testbench gave 14.0 to 19.6 nV/rtHz at 1 MHz over the corners,
against the 12 nV/rtHz stretch row. At ss_hot the input pair carried 70 % of
the output noise power and the CMFB-steered loads 29 %, and the noise gain
of about 1.8 multiplied both. The pair (30/1 um at 80 uA) gave 1.04 mS.

The pair is now 144/0.6 um at 200 uA a side, about 3 mS at ss_hot, so the
tail is 400 uA and Cc grew to 2 pF to keep the crossover. The loads run in
strong inversion at 5 uA/um (40/1 um), where their gm is about a third of
gm1. The first cut had the pair at 120/0.5 um and gave 7.2 to 9.8 nV/rtHz,
but stage 1 gave only 34 dB and the amplifier 65.7 dB at ss_hot. L = 0.6 um
brought 0.7 dB more for 0.8 nV/rtHz more, because the wider gate adds to
the noise gain. The testbench now gives 7.7 to 10.7 nV/rtHz on the schematic
at the four locked corners.

A second common-mode state
--------------------------

The conversion testbench at ss, -20 C, 1.62 V with res and cap low ended with
the outputs at 0.00 V and 0.45 V, the summing nodes at 0.69 V and the tail
node at 0.07 V. The summing nodes follow the output common mode through Cf,
the tail leaves saturation, and the pair current falls below the fixed part of
the loads. A CMFB that steered a quarter of each load could not pull o1 down,
so stage 2 stayed off. A half share (28/0.5 um beside 56.4/1 um fixed loads)
still latched at the same corner once a short BIAS state had driven the
outputs to 0 V, this time with the summing nodes at 0.48 V and the tail at
0.03 V. No fixed load survives a tail in deep triode, so the fixed loads are
gone. Each load is one share device of 56/0.5 um at twice the CMFB diode, and
the loads fall below any pair current when the output common mode is low. The
vbp branch of gs_bias, which biased only the fixed loads, is removed. The
latch testbench forces the outputs to 0.2 V and the summing nodes to 0.69 V,
releases them in RUN, and reads the output common mode 1 us later.

CM crossover with a larger share
--------------------------------

A larger share raises G_cm with it. With the half share the CM crossover
moved from 30 to 50 MHz and pm_cm fell to 32.8 deg at ff_hot (loop
testbench). A 3.3 kOhm resistor between split CMFB tails brought pm_cm back to
59 deg, but the static CM error doubled to -13.3 to +7.5 mV over the five
corners. The CMFB's error is the share's current mismatch over G_cm, so
degeneration trades it one for one against the crossover. A MIM capacitor
from the sense node to VSS now makes a lag doublet with the sense resistors
and bypasses. Above the doublet the CM loop gain falls by C1 / (C1 + C2),
about 0.2, and its DC gain is kept. With the whole load steered the capacitor
is 32 x 32 um (about 2 pF), pm_cm is 54.4 deg at ff_hot and 61 to 68 deg
elsewhere, and the CM crossover is 17 to 25 MHz.

Lag capacitor and large signals
-------------------------------

The lag doublet is slow, about 100 kOhm times 2.6 pF. With a 35 um capacitor
and the old 4-clock BIAS state, the wake at tt drove both outputs to 0 V, and
the sense node, which follows a fast move only by the capacitive divider, took
300 ns to come down. The common mode then swung to the upper rail and back
with a period near 400 ns. With BIAS at 10 clocks the wake moves the output
common mode by about 0.5 V, which the note on the common mode at READY
follows up. The latch testbench is
the large-signal case that remains: from 0.2 V the outputs go to the upper
rail for about 100 ns and are back within 10 mV of VCMO after 236 ns at tt
and 334 ns at ss_cold.

vbn droop at the enable edge
----------------------------

amp_en first joined the stage-2 sink gates and the tails to vbn through
switches, and vbn fell from 0.74 V to about 0.1 V at the edge. With the gates
on vbn from BIAS on and the sinks switched in their sources, each source
floated up to about 0.3 V in BIAS. Its fall at amp_en pulled vbn down 130 mV
at ss_cold through the sinks' 320 um2 of gate. The sinks are now switched in
their drains, which sit at 0 V in BIAS with no current, and vbn moves by
-11 mV and +44 mV at ss_cold, back within 2 mV in 20 ns. The stage-1 tail
has no switch at all. Its gate is on vbn from BIAS on, so it draws on the
stage-1 holds in BIAS and keeps its 0.2 V of headroom at ss_cold, which a
source switch would take. The CMFB tail keeps a source switch, 40 um wide,
because a 4 um one dropped 10 mV, ran the tail 19 % low and moved the
output common mode by 30 mV.

BIAS too short for the mirror gates
-----------------------------------

With every mirror gate on vbn from BIAS on, vbn carries about 430 um2 of gate
and charges from the 20 uA reference. At ss_cold_rclow it had reached only
0.69 of its 0.74 V when amp_en rose after the 4-clock BIAS state, o1 fell to
0 V, stage 2 drove the outputs to the upper rail and then low, and the common
mode latched (note above). vbn settles in about 50 ns at ss_cold, so BIAS is
now 10 clocks (SETTLE, at first still 4 clocks, is the subject of the note on
the common mode at READY).

Static CM error with the whole load steered
-------------------------------------------

With no fixed load the share must match the pair current, so the error is set
only by how the stage-1 tail and the CMFB tail, both mirrored from vbn, track
each other and by the share against its diode. Before centring it was +0.5 to
+5.8 mV over the five corners. The CMFB diodes went from 28 to 27.25 um, and
the loop testbench now reads -2.9 mV at ff_hot to +2.2 mV at ss_hot.

Common mode at READY
--------------------

The lag doublet leaves a slow closed-loop tail in the output common mode,
with a time constant near R C1 (the 100 kOhm sense resistance against both
bypasses, about 50 ns). The wake moves the common mode by about 0.5 V, and
with a 4-clock SETTLE state it was still 42 to 66 mV above VCMO at READY
(conv, ``cm_ready_mv``). The summing nodes take their charge at that instant,
so they then sit about a third of that error low for the rest of the burst.
The start-up testbench at ss_hot was worse. The lag capacitor charges through
the sense resistors in about 260 ns, so 200 ns after the supply ramp the sense
node was still low at amp_en, the outputs went to the upper rail, and the
common mode was 0.57 V off at READY. The first step then took 75 ns to settle
from its edge, because the summing nodes sat 0.15 V low and the tail was near
triode. A minimum switch now holds the sense node at VCMO until amp_en, and
SETTLE lasts 8 clocks. At READY the common mode is then within about 20 mV of
VCMO (schematic, ss_hot and ss_cold), the first step settles in 14 to 15 ns
there, and the wake is about 225 ns. A faster tail needs a higher zero, which
costs pm_cm (C1 at 0.12 pF a side gave 45 deg at ff_hot). Speed-up switches
across the sense resistors in reset made the common-mode transient larger
(150 mV at READY), and so did enabling the CMFB in BIAS (200 mV), so neither
is used.

Dummies of the input pair
-------------------------

The drawn input pair is one 18-finger device in the order dummy,
AA BB BB AA AA BB BB AA, dummy. With the dummy gates on VSS the LVS count had 8 lvt devices against
7, because a dummy is dropped only when its gate, source and drain are all on
one net. Each dummy's gate now joins its outer tail strip.

Unused buffer in stage 1
------------------------

The second enable inverter of stage 1 drove no gate. It is removed from the
schematic and from the drawn core.

Parasitics of the drawn core
----------------------------

Before the class-AB sinks the drawn core was 133.9 x 101.4 um, and the figures
of this note are from that drawing. Each half is one column beside the axis,
with the stage-1 load over its cascode and Cc beside them, and the stage-2 drive
over its drain switch and sink. The input pair sits on the axis between the
cascodes, so each o1 is one met3 riser from the pair to its cascode and one met2
run to the drive's gate. Each x stays inside its column. Each dr is one met3
riser from the drain switch through the drive, with a met4 strap to the contact
strip of the Cc bottom plate, because other met3 must keep 1.2 um from the
plate. The CMFB loads and the stage-1 and CMFB headers sit on the axis above
the pair, and the CMFB pair, the stage-1 tail and the sense network below the
VSS rail.

Magic adds 1.72 pF of wiring (``gs_core.wiring_fF`` from
``signoff run signoff/gs_core.toml``), and most of it lies inside the device
cells. The table sums the couplings of the nets that set the settling in
``build/extracted/gs_core.spice``, written by
``signoff extract signoff/gs_core.toml gs_core``.

=====  =======  ============================================================
Net    Wiring   Largest part
=====  =======  ============================================================
o1p    94 fF    18 fF to xp between the cascode's source and drain strips
xp     133 fF   89 fF to drp under the Cc top plate
drp    140 fF   the same 89 fF, and 18 fF from the Cc bottom plate to VSS
sense  143 fF   108 fF to VSS, most of it under the lag capacitor's top plate
=====  =======  ============================================================

Magic counts the met4 to met3 overlap under every MIM top plate that the kit's
generator draws, so each x carries 89 fF to its dr wherever Cc is placed. That
adds 4.5 % to Cc.

The settling comes from ``signoff sim signoff/gumsettle.toml conv --corner tt
--samples 0`` and the loop figures from ``signoff sim signoff/gumsettle.toml
loop --corner tt,ff_hot --samples 0``, each run again with ``--schematic`` on
the core's schematic without wire loads.

============  ===========  ===========  ===============  ===============
Figure        tt, sch.     tt, ext.     ff_hot, sch.     ff_hot, ext.
============  ===========  ===========  ===============  ===============
settle_ns     16.12        17.66
dc_gain_db    70.22        70.22        69.71            69.69
pm_dm_deg     75.05        74.84        69.51            69.68
ugf_dm_mhz    62.52        58.51        57.80            53.91
pm_cm_deg     60.35        59.82        54.53            54.19
============  ===========  ===========  ===============  ===============

To find what moves a figure, the couplings of one net at a time were removed
from the run folder's ``cells.spice`` and the deck was run again with ngspice.
The x to dr overlap moves the differential crossover most. Without it
ugf_dm_mhz at tt is 60.3, and without any coupling it is 62.5.

The first cut of this floorplan settled in 18.58 ns at tt, 15 % behind the
schematic. Its snn ran on met5 over the lag capacitor, which gave the sense
node 20.3 fF to snn against 12.1 fF to snp, and the rising step settled 1.6 ns
later than the falling one. The sense node's imbalance moved the settling most.
snn now runs over the VSS rail, the sense node has 12.9 and 12.1 fF to the two
outputs, and the step settled in 17.93 ns. The cascode's source and drain
strips now carry met1 over a quarter of their length and the CMFB replicas' over
40 % (the last column of ``layout/devices.tcl``). That takes o1 to x from 31 to
18 fF and x to vbpc from 13 to 10 fF, and the step settles in 17.66 ns, 9.5 %
behind the schematic. Note that the bare local interconnect adds about 0.2 kOhm
to each cascode finger's source and drain, about 2 mV at its 12 uA, which a
capacitance-only extraction does not show.

The class-AB drawing is 140.2 x 106.3 um. Each C_b sits under its sink with R_b
below it, the bypass sits in the sink row, and vbs runs on met4 across both
halves. Magic adds 1.83 pF of wiring (``signoff run signoff/gs_core.toml``),
and ``signoff extract signoff/gs_core.toml gs_core`` gives these nets:

=====  =======  ============================================================
Net    Wiring   Largest part
=====  =======  ============================================================
o1p    143 fF   32 fF to gsp over the C_b plate, in parallel with C_b
xp     103 fF   59 fF to drp under the Cc top plate
drp    103 fF   the same 59 fF, and 13 fF to VSS
gsp    67 fF    23 fF to VSS, and 7.6 fF to the sink's own drain
sense  142 fF   106 fF to VSS under the lag capacitor's top plate
=====  =======  ============================================================

The sink's drain strips carry met1 over their middle quarter only, which took
gsp to the sink's drain from 10.1 to 7.6 fF (note on the sink drain overlap).
In the recorded run the step at tt settles in 9.6 ns on the extracted core
and in 12.0 ns on the schematic (``--schematic``), because the common-mode
swing puts the last crossing of the 1 mV band on either side of 10 ns. pm_diff
at ff_hot is 68.3 deg extracted and 67.9 deg on the schematic.

Two poles against the transistor step
-------------------------------------

The settling model must agree with one transistor step on the SAR load
within 15 % at each corner (``model_agreement``). Its poles come from the
loop testbench at the hold point, its slew rate from an open-loop step of the
pair gates by 0.4 V (``model/slew.sp``), and the transistor step from
``model/step.sp``, all on the extracted core in the same run of
``signoff sim signoff/gumsettle.toml model --corner CORNER --samples 0``.
Three forms were tried. The errors are given at tt, ss_cold, ss_hot, ff_hot
and ss_cold_rclow.

1. Slew limit (tanh) on the integrator ahead of the second pole, poles set by
   the measured crossover and margin: +27.1, +19.5, +16.8, -12.6 and -14.4 %.
   The transistor output starts about 1.5 ns later and then approaches its
   final value faster than the model does.
2. The output as the node that Cc integrates onto, with a hard limit at the
   slew rate and the second pole on the error that the pair sees, poles as
   before: +14.5, +11.1, +4.1, -2.6 and -26.0 %.
3. Form 2 with both poles fitted to log T from 0.3 to 3 times the crossover:
   +14.8, +19.0, +13.2, +0.2 and -11.4 %. This is the model as built.

The cause lies in the loop gain at the slow corners. There the current
buffer's zero sits above the crossover. At ss_cold the phase at 100 MHz is
-102.8 deg against -109.8 deg for two poles with the same crossover and
margin, and ``|T|`` at 200 MHz is 0.236 against 0.195. The step of T / (1 + T),
taken from the measured T by a one-off numerical inverse transform that is not
kept in the repository, overshoots by 4 per mille at ss_cold and 12 per mille
at ss_cold_rclow, where those two poles give none. Small steps of the
transistors (``model/step.sp`` run once with ``vstep`` at 2.5 mV) overshoot by
3 and 9 per mille. A wider fit band helps ss_cold_rclow and
hurts ss_cold, one for the other, and no band holds both within 15 %. Two
poles cannot follow that zero, so the row stays open at 19.0 % (ss_cold).

A fourth form, run once outside the repository on the loop data of the same
run, added the buffer's zero and a third pole and fitted all four to log T
from 0.3 to 8 times the crossover. It gave +15.9, +20.1, +43.4, -3.2 and
0.0 %, worse than two poles. The transistors settle a full step faster than
their own small steps (13.8 ns against about 14.5 ns to 1 per mille at tt), so
the recovery from slewing, which a differential rate limit does not describe,
sets much of the difference.

Release of PD with CLK high
---------------------------

While the sequencer testbench was written, it found READY on the 19th rising CLK
edge after some releases of PD, where the state table gives the 20th. It
happened for every release while CLK was high (39 in the testbench, RTL
only). The clock gate's output then rises with the release itself, the same
instant at which PD stops setting the synchroniser. The RTL takes that as the
first clock edge and the netlist does not, and silicon can do either. The edge
is harmless, since the second synchroniser flop, the count, amp_en and READY
all have D equal to Q there. The testbench now decides from bias_en at the
first full edge which of the two the design took, and holds every later edge
to the table. The datasheet gives READY on the 19th or 20th edge.

Room for quiet loads
--------------------

Loads quiet enough for the noise row need about 0.45 V of VSD at ff_hot,
where o1 sat only 0.59 V below VDD. The stage-2 device at 2.5 uA/um and
L = 1 um set that room. At 5 uA/um and L = 1 um its VSG rose to 0.75 V at
ff_hot, but gm/gds fell to 66 and the amplifier gave 65.7 dB at ss_hot.
L = 2 um at 2.5 uA/um gave 69.3 dB, but its 320 um2 of gate on o1 took pm_diff
to 60.5 deg and pm_cm to 50.0 deg at ff_hot (loop testbench). The device is
now 120/1.5 um at 3.3 uA/um, for 69.7 to 73.8 dB and at least 69.5 deg.

The room above o1 is split between the load and the cascode by vbpc. With
its diode at the stage-2 density the loads got 0.27 V at ss_cold and 0.37 V
at ff_hot, under their own saturation voltage (0.32 and 0.45 V), because
the cascode's source sits below VDD and body effect raises its VSG. The
diode now runs at 10 uA/um (6/1 um), and the loads keep 75 to 85 mV above
their saturation voltage at every corner. The loop and noise testbenches
print both margins from replicas of the load and the cascode biased at the
operating point, and fail when either is gone.

Cascode bias too slow for the wake
----------------------------------

With the new cascodes (2 x 400/0.5 um) and their CMFB replicas on vbpc,
about 3.3 pF hung on a node that the bias network discharged from VDD with
20 uA. At ss_cold vbpc was still 1.4 V at amp_en and reached its level
only 60 ns later, so the cascodes stayed off, o1 fell to 0 V and the outputs
went to the upper rail. The common mode was 292 mV low at READY, the first
step settled 72 ns after its edge and the wake took 282 ns (conv). The
cascode-bias branch now carries 60 uA and the cascodes are 320/0.5 um, so
vbpc settles within BIAS. The wake is 219 to 224 ns and the first step 9 to
14 ns over the five corners.

CMFB mirror at four to one
--------------------------

A 4:1 share against its diode would have halved the CMFB current. It pulled
the pole of the diode node down to the CM crossover, and pm_cm fell from
55.4 to 44.1 deg at ff_hot (loop testbench). The share stays 2:1, with a
200 uA CMFB tail.

Common-mode tail in the full step
---------------------------------

After the stage was quietened, the 1 V step at tt settled in 13.2 to 18.7 ns
on the schematic, depending on Cc and on the size of S1, with no trend. The
error does not ring down cleanly. Stage 2 slews its two sides unequally (the
rising side on its PMOS, the falling side on its 400 uA sink), so the output
common mode moves up by about 25 mV and then down by 22 mV, and the CM loop
brings it back with a time constant near 8 ns. The output difference follows
it with a tail of about -1.3 mV at 13 ns (conv at tt, S1 at 36 um), so the
settling time lands either side of that tail's crossing of the 1 mV band. A
0.1 V step, scaled to 1 V, shows no tail and settles by 15 ns. A smaller lag
capacitor on the sense node (1.35 and 0.97 pF against 2 pF) left the settle
at 18.2 to 18.6 ns and cost pm_cm 4 to 9 deg at ff_hot, so the lag capacitor
is kept. The settle stays far inside the 70 ns row, and figures compared
between netlists are read with this tail in mind.

Core testbench servo sign
-------------------------

The drawn core's own testbench (``benches/core.sp``) holds the output
difference at zero with a servo on the pair gates. Its sign made that loop
positive, because the core is non-inverting from gp to drp. On the old core
the operating point still landed at the balanced state from its nodeset. On
the redrawn core it landed with the servo clipped and the outputs at the
rails, and ``core_dc_gain`` read 5.1 dB at ff_hot. With the sign reversed the
servo closes a negative loop on both netlists.

Class-AB sinks and the compensation
-----------------------------------

The common-mode tail of the full step came from stage 2 (note above). The
falling side slewed on its fixed 400 uA sink, which carries both the load and
Cc, while the rising side followed the rate that Cc sets. On the extracted core
at tt the output common mode on the SAR capacitors rose 44 mV and fell to
-22.6 mV in the full step (conv, commit 9121ddd), and the step settled in
17.7 ns. Each sink is now class AB. Its gate follows its own half's o1 through
C_b and returns to a sink-bias line (vbs) of its own through R_b, and a switch
across R_b holds the gate on the line whenever rst_int is high.

The first cut followed the plan, with C_b at 0.6 pF, R_b at 150 kOhm and Cc
still 2 pF. The step at tt then settled in 18.0 ns on the schematic core,
slower than the 16.1 ns of the fixed sinks, because the sinks' share of the
stage-2 transconductance raised the second pole. The differential margin rose
to 85.8 deg (loop at tt) and the linear part of the step ran with a time
constant near 2.5 ns. The common mode on the SAR capacitors swung +15.9 and
-39.9 mV. Cc is now 1.3 pF, which gives 71.6 deg at tt and 67.9 deg at
ff_hot on the schematic core with the final C_b, and a step of about 10 ns at
tt.

.. image:: img/step_tail.png

The plot compares the rising full step at tt on the extracted core before and
after the change. It is drawn by ``scripts/plot_step_tail.py`` from the
``conv.dat`` of ``signoff sim signoff/gumsettle.toml conv --corner tt
--samples 0`` on commit 9121ddd and from the recorded run named in
``results/run.txt``.

Sink drain overlap on an AC-coupled gate
----------------------------------------

With C_b at 0.45 pF and R_b at 300 kOhm the drawn core gave a gain of 1.9799 at
ff_hot, under the 1.98 of the ``function`` row, against 1.9912 with the fixed
sinks. Each output swings by 0.5 V in a full step, and the sink's
drain-to-gate capacitance moves its gate, which has no DC path faster than R_b.
The gate then holds that move for the length of a step, so the sink acts as a
conductance of about gm6 Cgd / (C_b + Cgg) on the output. By an estimate from
the device sizes that is about twice the output conductance of stage 2, which
lowers the loop gain inside a step. R_b at 600 kOhm and 1.2 MOhm left the gain read 150 ns after the edge at
1.984 on the schematic, because that reading came long before the gate relaxed
through R_b (note "Slow tail of the sink gates"). A larger C_b dilutes the
coupling. At 0.7 pF the drawn core gives 1.9846 at ff_hot, and the sink's drain
strips carry met1 over their middle quarter only, which cut the wiring from
gate to drain from 10.1 to 7.6 fF. A cascode in the sink's drain (160/1 um on
vcn) gave 1.998 at tt, but pm_diff fell to 59.1 deg and pm_cm to 46.3 deg at
ff_hot, so it is not used.

Noise of R_b
------------

R_b's thermal noise reaches the sink gate above the corner of R_b against the
gate's capacitance. With C_b at 0.45 pF the noise testbench gave 12.4 nV/rtHz at
1 MHz at ff_hot with R_b at 150 kOhm, 11.7 at 300 kOhm and 11.2 at 600 kOhm,
against 10.7 with the fixed sinks (schematic core). Without C_b the gate noise
reached 15.4 nV/rtHz. R_b was then set to 300 kOhm, which gave 11.3 nV/rtHz
at ff_hot on the schematic with C_b at 0.7 pF. R_b is now 5 kOhm for the
settling (note "Slow tail of the sink gates"), whose corner lies above 1 MHz.
The schematic then gives 11.14 nV/rtHz at ff_hot, and the drawn core
11.41 nV/rtHz in the recorded run.

R_b bypass too weak for a reset phase
-------------------------------------

With a 2/0.15 um bypass the reset testbench left 1.56 mV after a two-clock
reset phase with a -0.5 V move at ss_cold, and -0.82 mV after the move in the
wake. The bypass was too weak to hold the gates while o1 moved in the reset
phase, so the output difference that Cf stored followed them. At 8/0.15 um the
errors are -0.14 and +0.08 mV on the schematic core.

Common mode on the SAR capacitors
---------------------------------

The ``cm_step`` row holds the output common mode on the SAR capacitors to
10 mV from VCMO through the full step. The SAR's switch sets a floor under it
that the amplifier cannot remove. Its NMOS conducts best near 0.55 V and its
PMOS near 1.05 V, with unequal resistance, so the two sampling capacitors lag
their outputs by different amounts while the outputs slew. The differential
output of the tt step, applied as two exactly opposite outputs about 0.8 V to
the bench's switch and csar in a separate ngspice deck, gave +12.5 and -8.2 mV
of common mode on the capacitors at tt, +20.6 and -17.8 mV at ss_hot, +32.1
and -32.2 mV at ss_cold and +3.6 and -2.2 mV at ff_hot. A 0.5 V ramp in 5 ns
gave +11.8 and -15.2 mV at tt, and in 10 ns +7.9 and -9.5 mV. Only a step
slewed about three times slower than the ``settle`` row allows at ss_cold
would fit under 10 mV there.

Three attempts were recorded on the schematic core, each at tt, ss_cold and
ff_hot with ``conv`` on a copy of the tree (the common mode on the SAR
capacitors first, then at the pins):

1. C_b from 0.3 to 1.0 pF with Cc at 1.3 and 1.6 pF: 22.9 to 33.5 mV at tt,
   33.1 to 39.1 mV at ss_cold and 13.2 to 27.1 mV at ff_hot (9.4 to 37.5 mV at
   the pins). A larger C_b moves the swing from positive to negative.
2. Four 0.1 pF capacitors from both outputs to both sink gates, which feed the
   output common mode back to the sinks and cancel for a difference: 21.8,
   35.1 and 19.3 mV (8.7, 13.4 and 17.8 mV at the pins).
3. A cascode in each sink's drain on an ideal 1.2 V bench source: 27.5 mV at
   tt and 29.4 mV at ff_hot (16.0 and 29.2 mV at the pins).

The row stays open with the figures of the recorded run. The pins figure
(``cm_step_pin_mv``) is printed beside it.

Model forms on the class-AB core
--------------------------------

The model bench now builds two more forms of item 27 of the design review
beside the two poles. One moves the output at a rate set by the first
stage's measured large-signal curve of the lagged error (``model/curve.sp``, a
DC sweep of the stage-1 output current against the gate difference at the hold
point), in place of the hard slew limit. The other fits the current buffer's
zero with both poles over the same band, 0.3 to 3 times the crossover. On the
extracted core before the class-AB change the curve with the zero gave 28.2 %
at worst (tt), against 35.7 % for two poles, and the zero alone moved
ss_cold_rclow only from 22.9 to 19.2 %. The fit finds a zero inside its band
at two corners only, 33 and 87 times above the crossover, so the miss at
ss_cold_rclow is not the zero. A numerical inverse transform of the measured
T / (1 + T), run once outside the repository, gave a slower small-signal step
there than two poles, while the full transistor step was faster, which points
to the recovery from slewing.

With the class-AB sinks the errors in the recorded run are, at tt, ss_cold,
ss_hot, ff_hot and ss_cold_rclow: two poles 1.5, 35.9, 34.8, 6.9 and 33.9 %;
the curve 3.9, 33.0, 31.1, 0.04 and 29.5 %; the zero 1.5, 35.9, 38.7, 6.9 and
36.4 %; the curve with the zero 3.9, 33.0, 34.7, 0.04 and 31.8 %. The row is
judged on the curve, whose worst corner is the best of the four. At the slow
corners the model is now the faster one by about 6 ns, because the transistor
step there carries a common-mode swing that turns into a differential tail.
At ss_cold in the recorded run the error of the rising step crosses zero at
12 ns and peaks at +1.6 mV near 15 ns while the output common mode at the pins
returns from about +12 mV, and no differential form describes that.

Standby release from the wake holds
-----------------------------------

The first standby kept the wake's holds: the stage-1 outputs and the cascode
sources at VDD, the CMFB share gates parked at VDD and the outputs clamped to
VCMO. A release from standby then repeated the wake's common-mode swing. In
the standby testbench with a 296 ns standby (schematic core, before the
change) the output common mode was 38.5 mV above VCMO at READY at ss_cold and
86.4 mV at tt, and the voltage across each C_b came out of standby 0.92 to
1.0 V off its running value, so the sink-bias line had to return that charge
through the bypass within SETTLE. The release still settled its first step
99 to 101 ns after STBY fell. The o1 holds are now transmission gates to a
line of their own, vbo, which a 10 uA replica of a stage-2 half at its density
and with its header holds near the running o1 level from BIAS on. In power-down
vbo is pulled to VDD, so the holds still take o1 to VDD there. With that, C_b
comes out of standby within 10 to 41 mV of its running charge.

Cascode sources feeding the o1 hold line
----------------------------------------

With o1 held on a replica line and the cascode sources still held at VDD, each
cascode saw its running gate bias and 1 V across it, so it fed its o1 node
from the cascode-source hold. The 10 uA line could not sink that, and a run
with a long BIAS state at ss_cold (schematic) showed vbo at 1.58 V instead of
near 0.6 V. The cascode-source holds now return to vbpc, the cascode gate
line. It sits at VDD in power-down, where the holds do what they did before,
and from BIAS on it leaves each cascode without gate drive. The cascode
sources then sink slowly through their cascodes in standby, from their running
1.1 to 1.45 V to 0.6 to 1.1 V after 1 to 3 us. A 3 us standby released in
96.7 ns at ss_cold against 95.8 ns after 296 ns, with 26.7 mV of common mode
at READY against 20.1 mV (schematic runs of the standby testbench with the
longer standby). The standby testbench therefore holds standby for about
1 us.

Share gates parked at VDD
-------------------------

With o1 held on vbo, the common mode at READY after a standby was still
-37.9 mV at ss_cold and -75.6 mV at tt (schematic). The CMFB parks its share
gates, the gates of both stage-1 loads, at VDD while amp_en is low. At release
the loads were off, the pair pulled each o1 about 0.35 V below its running
level, and the outputs rose to about 1.46 V at ss_cold and 1.68 V at tt before the
common-mode loop brought them back. The park is now a transmission gate to
vbo as well. The loads run at 5 uA/um at L = 1 um, near the stage-2 density,
so their running gate level lies within 10 to 40 mV of vbo at the four
corners. The common mode at READY then fell to 7.6 mV at ss_cold and
-3.1 mV at tt, with the reference switch of the next note still at 4 um.
With the wider switch it is 20.1 mV at ss_cold. The outputs still rise to about 1.1 V at ss_cold and 1.4 V at
tt within 10 ns of amp_en, because the cascode sources start 0.3 to 0.5 V
below their running level and the loads first charge Cc. That swing is over
within about 30 ns, inside the four SETTLE clocks of a standby release.

Reference switch saturated when cold
------------------------------------

The bias-current sweep showed that at ss_cold the power hardly changed
between 20 and 30 uA into IBIAS. The 4/0.15 um NMOS switch in the reference
branch has its source on vbn, near 0.74 V, so with its gate at 1.62 V and
body effect it saturated near 17 uA. An operating point of gs_bias alone with
the testbench's IBIAS source gave 16.7 uA into the macro for 20 uA asked,
and 17.0 uA for 30 uA, with the pin at 1.48 V. Every ss_cold figure before
this change therefore ran on about 17 uA. The switch is now 24 um wide. It
drops 22 mV at 20 uA and 0.24 V at 30 uA at ss_cold, and the same operating
point then gives 19.9 uA for 20 uA and 29.7 uA for 30 uA.

Common mode at the first sample
-------------------------------

With the reference switch widened and the holds on vbo, one of the ten
mismatch samples at ss_cold put the output common mode 11.6 mV above VCMO at
the first SAR sample, against the project's 10 mV (``cm_sample_mismatch``).
Three parts add up there: that sample's common-mode offset of about +5.4 mV,
the nominal static error at ss_cold, which rose from about 0 to +1.6 mV once
the reference switch passed the whole 20 uA, and the tail of the wake's
common-mode swing, which still adds about 4 mV 155 ns after READY (5.7 mV at
the first sample against 1.6 mV at the third, nominal, extracted core). The
ten samples are drawn afresh whenever devices are added, so the sample that
read 8.7 mV before is another sample now.

The wake differs from a standby release because the o1 hold line starts at
VDD and its 10 uA can't bring the held nodes down within BIAS. Three
attempts on that tail were run at ss_cold:

1. The line pulled to VSS in power-down instead of VDD, so that its diode
   pulls it up quickly in BIAS: 2.6 mV at the first sample and the common
   mode 15 mV below VCMO at READY, but the nodes behind the stage-1 and
   stage-2 headers then sit low in power-down and the headers leak. The
   power-down current was 19.0 uA at ff_hot, and 9.9 uA with the cascode
   sources held on the line too, against 5 uA.
2. A 60 uA and then a 150 uA pull-down of the line, switched on for the first
   six BIAS clocks from the testbench: 5.3 and 5.4 mV.
3. A replica slice of 80 uA at the same density, switched in for the whole
   of BIAS: 5.1 mV, and 4.3 mV with the cascode sources held on the line.
   The cascodes still pour the charge of their sources and of Cc into the
   o1 nodes while vbpc settles, so o1 stood 0.3 V above the line at amp_en.

None of these was kept. The row stays open with the recorded figure.

Time scale printed to seven digits
----------------------------------

A run of the whole sign-off refused the start-up testbench at ss_hot, whose
post script found the time scale of ``startup.dat`` not strictly rising. The
step had fallen below 1 ps 22 times near 1.46 us, where nothing switches, and
seven printed digits resolve only 1 ps there. The same inputs had passed in
the run before, and what differed between the two runs was not found. The
transient testbenches now print twelve digits.

Slow tail of the sink gates
---------------------------

With R_b at 300 kOhm the full 1 V step kept creeping for about 1 us after it
had settled to the output 150 ns after its edge. The conversion testbench
with each level held 4 us (extracted core, commit ce96b2c) settled the full
step to 1 mV of its final value in 629 and 606 ns at tt and in 1227 and
1216 ns at ff_hot, 1.61 and 3.2 mV off at 70 ns, and the first step after
READY at ff_hot in 559 ns, so the wake took 769 ns against 300 ns. Each
output's swing reaches its sink's gate through the sink's drain overlap, and
the gate keeps it until R_b returns it. With the loop around it the gate
relaxes more slowly than R_b times C_b and the gate, because o1 follows the
gate and C_b sees that move too. With 10 kOhm, for example, the tail decayed
with about 47 ns at ss_cold against 15 ns for R_b times 1.5 pF. Until then the sink loads the output with
about gm6 Cgd / (C_b + Cgg), which lowers the loop gain inside a step, so the
output first settles to the gain within the step (1.9845 at ff_hot) and then
creeps towards the DC gain. The testbenches read each final value as the mean
of the 10 ns that end 150 ns after the edge and checked only that it moved by
less than 0.2 mV there, which passed a tail moving 0.03 mV in 10 ns.

R_b is now 5 kOhm, which returns each gate within about 20 ns. Conversion
runs on the schematic core, with each level held 600 ns (3 and 5 kOhm) or
2 us (10 and 20 kOhm), placed it:

.. list-table::
   :header-rows: 1

   * - R_b
     - Full step, ss_cold
     - Full step, ff_hot
     - Remark
   * - 3 kOhm
     - 12.0 ns
     - 33.0 ns
     - overshoots by 8 mV at ff_hot, decaying with about 10 ns
   * - 5 kOhm
     - 13.1 ns
     - 12.0 ns
     -
   * - 10 kOhm
     - 42.5 ns
     - 42.0 ns
     - tail of about 1 mV with 35 to 50 ns
   * - 20 kOhm
     - 34.0 ns
     - no value
     - tt 70.1 ns; the ff_hot run ran out of time

On the extracted core the gate's tail is larger, about 1.4 mV from 15 to 25 ns
after the edge at tt and ss_cold, and the full step settles in 15.9 to 39.1 ns
in the recorded run, against 10.6 to 13.0 ns on the schematic core. The
extraction adds wiring between each sink's gate and drain (7.6 fF when it was
last counted, note "Sink drain overlap on an AC-coupled gate"), which the
schematic core does not have. The conversion testbench now holds the first step 550 ns
and each full step 400 ns, the start-up testbench both of its steps 550 ns
and the standby testbench both of its steps 500 ns. Each refuses a level
whose mean over its last 20 ns differs from the mean over the 20 ns that end
40 ns earlier by more than 5 uV/us. After the first step the wake's
common-mode tail still moves the difference by about 100 uV/us 300 ns after
the edge and 8 uV/us 450 ns after it at ss_cold (recorded run), which sets
the longer first hold.
The noise at 1 MHz fell with R_b on the schematic core, because its corner now
lies above 1 MHz: 11.14 nV/rtHz at ff_hot against 11.3 with 300 kOhm. The
drawn core gives 11.41 nV/rtHz in the recorded run.

Truncation tolerance and the sequencer's flops
----------------------------------------------

The longer holds roughly double the conversion testbench's run time, so the
conversion and standby testbenches were first run at the default truncation
tolerance (trtol 7) instead of 1. The settling times moved by 0.03 ns, but in
one of the ten mismatch samples at tt the fourth bit of the BIAS count took
its next value about 1.4 ns after a clock edge, so the count went from 6 to
15 and wrapped. amp_en and READY then came eight clocks late, at 216 and
296 ns, the first step fell inside the reset, and the conversion testbench
refused the run. The same sample counts correctly at trtol 1. Every testbench
keeps trtol 1, and the conversion and standby testbenches let the step grow
to 1 ns instead of 0.5 ns, which takes 12 % fewer time points.
