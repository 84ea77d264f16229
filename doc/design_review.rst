Design review
=============

Before design the plan was read against the specification and the locked
limits, with arithmetic on the PDK's model and Liberty files, and two device
claims (rows 5 and 6) were checked with single-device operating points. The
faults below are those that could be shown with a concrete failing case. Each
names the fix taken and the test or run that now covers it. Row 15 came from a
second reading of the plan, in which nothing was simulated. Rows 16 to 18 came
from simulating the first circuit at its corners, and rows 19 to 22 from a
reading of the proposed repairs against the first circuit's netlists, with
arithmetic and single-device operating points.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The CMFB trimmed only the stage-2 sinks, so the stage-1 outputs sat
       between the PMOS loads and the NMOS tail with no control. A 1 %
       mismatch moved them by volts at every corner.
     - serious
     - The CMFB steers a share of each stage-1 PMOS load. The stage-2 sinks
       are fixed, and the CM loop runs through both stages and Cc.
     - Loop and noise benches check the stage-1 headroom and the output modes
       at the operating point; ``pm_cm`` row.
   * - 2
     - Reset forced the summing nodes and each output to VCMO with the
       differential loop open. At tt with a 1.5 mV offset about 0.4 mA of
       stage-2 imbalance flowed in the switch and Cf reset 0.15 to 0.4 V off.
     - serious
     - Reset shorts the stage-1 outputs (EQ) and shorts OUTP to OUTN (S3).
       The CMFB holds the common mode, and S3 carries only stage-2 mismatch.
     - ``function_mismatch`` row (conv with 10 mismatch samples).
   * - 3
     - A running clock alone cost 7.2 uA at ff_hot in power-down, against
       5 uA.
     - serious
     - A kit AND gate stops CLK at the pin while PD is high, and PD sets the
       synchroniser flops.
     - ``pd_current`` row, with CLK running in the sleep bench. The
       ``logic_bench`` row checks the outputs with the clock stopped in SLEEP.
   * - 4
     - Grounding IBIAS left the 20 uA reference flowing in power-down.
     - serious
     - A series switch opens the IBIAS branch. Every testbench feeds IBIAS
       from a PMOS mirror on VDD, so an open branch draws nothing.
     - ``pd_current`` row.
   * - 5
     - An off pfet_01v8_lvt leaks 23 nA/um at ff_hot, so a 60 um stage-2
       device on each side alone cost 2.8 uA.
     - serious
     - Each lvt PMOS branch on VDD sits under a pfet_01v8 header that is off
       while its block is disabled.
     - ``pd_current`` row at ff_hot.
   * - 6
     - pfet_01v8 needs 1.22 V of VSG at ss_cold, which left stage 1 no room,
       and standard transmission gates stall between 0.8 and 1.05 V.
     - serious
     - Every PMOS in the signal path and every mid-rail switch is lvt, the
       testbench's SAR switch too.
     - ``settle`` and ``function`` rows at ss_cold.
   * - 7
     - With gm_c at 0.4 mS against gm1 at 0.8 mS the current buffer's
       zero and a pole pair near 210 MHz gave a second unity crossing with
       44 deg.
     - serious
     - The cascode gm_c is sized above gm1, and the loop extractor reports the
       worst margin over every crossing.
     - ``pm_diff`` row, and an extractor test with two crossings.
   * - 8
     - The AC testbenches let the summing nodes float to a leakage balance
       (0.81 V cold, up to 1.93 V hot) and left out the SAR load.
     - serious
     - In the AC testbenches only, each summing node returns to VCMI through a
       noiseless 100 MOhm resistor, and the SAR switch and csar are placed.
     - Operating-point checks of the loop and noise benches.
   * - 9
     - The offset testbench had no DC handle on the pair, so a saturated servo
       reported one value for every sample.
     - serious
     - A DC servo holds DRP - DRN at zero with the gates centred on VCMI, and
       any sample whose DR differential exceeds 1 mV fails.
     - ``offset_sigma`` row.
   * - 10
     - In the BIAS state the stage-2 sinks ran against the output clamps and
       pulled VCMO down by 0.12 V.
     - moderate
     - The stage-2 sinks and the CMFB are enabled by amp_en.
     - conv prints the peak VCMO current (``vcmo_peak_ua``).
   * - 11
     - Slew was budgeted on the wrong stage, so 0.5 V took 11 ns, not 6 ns.
     - moderate
     - Tail at 160 uA and the settling budget recomputed.
     - ``settle`` row, and the slew rate that the ``model`` testbench measures
       at every corner.
   * - 12
     - A 16 um2 lvt pair alone gave 1.93 mV of offset sigma, and its gates
       exceeded the budgeted parasitic.
     - moderate
     - Pair at 30 um2 a side and the feedback factor recomputed.
     - ``offset_sigma`` row.
   * - 13
     - Noise had no margin at 105 C.
     - moderate
     - gm1 raised to 1 mS. The stretch row may still miss at 105 C and is
       printed either way.
     - ``noise_stretch`` row at every corner.
   * - 14
     - The wake time left out the reset phase and the first step.
     - moderate
     - The sequence is 10 clocks (20 since rows 17 and 22), RST is released at READY, and the step
       comes one clock later.
     - ``wake`` row.
   * - 15
     - "RUN follows RST" could be read as a registered RST. With one register
       rst_int falls a clock late, S1 is still closed while the first step
       arrives, the output stays near 0 V, and a gain taken from the later
       full steps still reads 2.
     - moderate
     - rst_int is RST or not READY, through gates only (one nand2b cell,
       0.16 ns from RST falling at tt). The input may move one clock after
       RST falls, and conv moves it 15 ns after.
     - conv takes the gain of every step, the first one from the reset level,
       and reports the worst, so a lost first step fails ``function``.
   * - 16
     - At ss, -20 C, 1.62 V with res and cap low the common mode latched low
       (outputs 0.00 V and 0.45 V, summing nodes 0.69 V, tail 0.07 V). The
       tail leaves saturation and the pair current falls below the fixed
       loads, which a quarter share cannot undo.
     - serious
     - The CMFB steers the whole of each stage-1 load, so the loads fall below
       any pair current. The fixed loads and the vbp bias are removed.
     - ``latch`` row at every corner (release from 0.2 V outputs and 0.69 V
       summing nodes); the ss_cold_rclow corner in the configuration.
   * - 17
     - READY rose before the amplifier was biased. amp_en joined 320 um2 of
       sink gate to vbn, which fell to 0.1 V, and the first step at ss_cold
       settled 99 ns after its edge.
     - serious
     - Every mirror gate is on vbn from BIAS on, the sinks are switched in
       their drains and the CMFB tail in its source, BIAS lasts 10 clocks and
       SETTLE 8, and the sense node is held at VCMO until amp_en.
     - conv prints ``first_settle_ns``, ``vbn_droop_mv`` and the output
       common mode at READY (``cm_ready_mv``); ``first_step`` row at every
       corner and ``first_step_mismatch`` (10 samples at ss_cold); ``wake``
       and ``startup`` rows.
   * - 18
     - The static common-mode error was 6.6 mV at ss_cold and ff_hot against
       the 10 mV operating-point check.
     - moderate
     - With the whole load steered, the error depends only on two vbn
       mirrors and a share against its diode, and the CMFB diodes centre it
       (-2.9 to +2.2 mV over the five corners).
     - The operating-point checks of the loop, noise and offset benches at
       every corner, and the crossing runs.
   * - 19
     - Steering the whole load 1:1 would raise G_cm to about 0.58 mS for an
       estimated 44 deg of pm_cm.
     - serious
     - The whole load is steered at 2:1, and a capacitor from the sense node
       to VSS cuts the CM loop gain about fivefold above a doublet near 1 MHz
       while keeping its DC gain. pm_cm is at least 54 deg.
     - ``pm_cm`` row; ``latch`` row for the large-signal case.
   * - 20
     - A second CMFB path into the stage-2 sinks cannot lift the outputs from
       the latched state, because o1 stays high.
     - serious
     - Not taken. The recovery pulls o1 down through stage 1.
     - ``latch`` row.
   * - 21
     - Precharging the sink gates in BIAS makes the sinks run against the
       output clamps and pulls VCMO down (row 10), and breaks the rule that
       every bias gate is pulled to its off rail in power-down.
     - serious
     - The gates are joined to vbn from BIAS on, which is off in power-down.
       A source switch let the sink sources float up and pulled vbn down
       130 mV at ss_cold, so the sinks are switched in their drains.
     - conv prints ``vcmo_peak_ua`` and ``vbn_droop_mv``; ``pd_current`` and
       ``first_step`` rows.
   * - 22
     - Gates on vbn from BIAS on need about 0.9 pC from the 20 uA reference,
       more than a 40 ns BIAS state gives, and a source switch on the stage-1
       tail would cost the headroom row 16 depends on.
     - moderate
     - BIAS lasts 10 clocks and SETTLE 8. The stage-1 tail has no switch: its
       gate stays on vbn, which is at VSS in power-down.
     - ``wake`` and ``first_step`` rows; the crossing runs with the reference
       at 16 and 24 uA.
