Design review
=============

Before design the plan was read against the specification and the locked
limits, with arithmetic on the PDK's model and Liberty files, and two device
claims (rows 5 and 6) were checked with single-device operating points. The
faults below are those that could be shown with a concrete failing case. Each
names the fix taken and the test or run that now covers it. The last row came
from a second reading of the plan, in which nothing was simulated.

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
     - ``pd_current`` row, with CLK running in the sleep bench.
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
     - ``settle`` row.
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
     - The sequence is 10 clocks, RST is released at READY, and the step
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
