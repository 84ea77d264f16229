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

The noise testbench gives 14.0 to 19.3 nV/rtHz at 1 MHz over the corners,
against the 12 nV/rtHz stretch row. At tt the output density is 31 nV/rtHz, of
which each input device gives 18.6 nV/rtHz (channel noise, flicker is small at
1 MHz), each fixed load 9.6 and each CMFB share device 6.2. The input pair at
1.04 mS is therefore the first lever. Meeting the row needs about 1.7 times the
pair's gm, or a smaller noise gain through less parasitic on the summing
nodes. The row is printed and gates nothing, and it is not closed yet.
