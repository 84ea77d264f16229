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
arithmetic and single-device operating points. Rows 23 to 27 came from reading
the drawn core, the model, the sequencer and the datasheet as netlists,
waveforms and documents, and rows 28 to 32 from a second reading of the plan
that followed them, with arithmetic and three single-device operating points.
Rows 33 and 34 came from reading the full step of the redrawn core and a
clean-clone CI run, and rows 35 to 39 from a reading of the class-AB plan
against the circuit as built, with arithmetic on the measured device figures.
Row 40 came from holding each level of the conversion testbench for 4 us.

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
   * - 23
     - A reset phase took hundreds of nanoseconds at ss_cold. With the input
       moved by 0.25 V differential 20, 40 and 80 ns before RST fell, the
       output was left 457, 260 and 95 mV off. S1 (1 um lvt NMOS, 2 um lvt
       PMOS) barely conducts at 0.9 V with a 1.62 V drive when cold.
     - serious
     - S1, EQ and S3 are resized for a 2 ns reset time constant at ss_cold
       (row 28), and the reset phase is two clocks.
     - ``reset`` row at every corner (the reset testbench moves the input by
       0.25 V and 0.5 V at the start of a two-clock reset phase),
       ``reset_mismatch`` (10 samples at ss_cold) and the datasheet's reset
       timing.
   * - 24
     - The noise stretch row missed by 64 % (19.6 nV/rtHz at ss_hot). The
       whole-load CMFB shares added noise comparable to the pair's.
     - moderate
     - gm1 near 3 mS, strong-inversion loads at about a third of gm1, Cc
       and the tail scaled with gm1 (row 31).
     - ``noise_stretch`` row at every corner.
   * - 25
     - The drawn core settled 30 % slower than its schematic at tt (13.7
       against 10.5 ns), with about 100 fF on each of o1, x and dr and long
       vertical channels.
     - moderate
     - The core is redrawn along the signal, with the pair, cascodes, Cc,
       stage 2 and its sink in one column a side.
     - ``settle`` and ``settle_stretch`` rows on the extracted core, against
       a target of 10 % over the schematic at tt.
   * - 26
     - With mismatch the output common mode at the SAR sampling instant read
       9.0 mV at ss_cold against the 10 mV window, and no row judged it.
     - moderate
     - The CMFB pair is 40 um2 a side instead of 10 um2.
     - ``cm_sample_mismatch`` row (10 samples at ss_cold).
   * - 27
     - The model's agreement at ss_cold was tried in only one family of forms,
       all with a rate limit and two poles.
     - moderate
     - Two more forms, the pair's measured large-signal curve and the current
       buffer's zero, are the next piece of work on the model.
     - ``model_agreement`` row at every corner.
   * - 28
     - The reset budget used the wrong capacitance and half the kick. S1 is in
       effect a PMOS-only switch at ss_cold, and in reset the amplifier keeps
       a gain A_r from the summing-node difference to the output, which
       multiplies Cf by (1 + A_r).
     - serious
     - tau = R_S1 [Cin + Cp + Cf (1 + A_r)] at most 2.7 ns at ss_cold with
       A_r at most 0.5: S1 is 24 um of lvt PMOS beside 4 um of lvt NMOS,
       EQ and S3 give A_r of 0.25, and rst_b is driven by four inverters.
     - ``reset`` and ``reset_mismatch`` rows. The reset testbench prints the
       summing-node difference at the RST edge and A_r.
   * - 29
     - A standby release through a two-flop synchroniser and the 8-clock
       SETTLE cannot meet 100 ns (115 to 126 ns).
     - serious
     - The standby budget is 130 ns. A standby release runs a four-clock
       SETTLE, and while the amplifier is off the stage-1 outputs and the
       CMFB share gates are held on vbo, a 10 uA replica line of their running
       level, so the release repeats no wake swing and each C_b keeps its
       running charge.
     - ``standby_release`` at every corner and ``standby_release_mismatch``
       with 10 samples at ss_cold. The standby testbench also prints the
       common mode at READY, the first step from its own edge and the change
       of the voltage across C_b. The logic testbench checks the release's
       amp_en and READY edges.
   * - 30
     - The stage-1 tail, with its gate on vbn and no switch, drew its current
       through the o1 holds in BIAS, and would use up a 0.25 mA standby
       budget.
     - serious
     - A series switch (80 um, opened by amp_en) sits between the tail and
       the pair's common source. It drops at most 8 mV at 400 uA.
     - ``wake``, ``first_step`` and ``startup`` rows with the switch in place,
       the tail switch's drop in the loop testbench's operating point, and
       ``standby_current`` at tt with CLK running.
   * - 31
     - The noise recipe used up the OTA budget, and loads quiet enough for it
       did not fit under o1 at ff_hot, where o1 sat 0.59 V below VDD.
     - serious
     - The stage-2 device runs at 3.3 uA/um at L = 1.5 um, which raises its
       VSG to 0.7 V at ff_hot. The cascode-bias diode sits at the stage-2
       density, so the loads get that room less one cascode VSG at every
       corner.
     - ``noise_stretch`` and ``dc_gain`` rows. The loop and noise testbenches
       print the load and cascode saturation margins and fail when either is
       gone.
   * - 32
     - Macro LVS would compare against a sequencer netlist that the routed
       block does not contain: the project's own Yosys run gives 28 cells,
       the flow's final netlist 40.
     - serious
     - ``make build`` is to take the benches' sequencer netlist from the
       flow's final netlist. This row guides the work that draws the whole
       macro, and its check comes with it.
     - Not covered yet. The macro configuration's LVS and a build check on
       the cell list come with the drawn macro.
   * - 33
     - The full 1 V step on the extracted core carried a common-mode tail. The
       falling side slewed on its fixed 400 uA sink while the rising side
       followed Cc, the output common mode rose 44 mV and undershot to
       -22 mV at tt, and a -1.5 mV differential plateau made the step settle
       in 17.7 ns against 11.4 ns from the model.
     - serious
     - Each sink is class AB: its gate follows its own half's o1 through a
       0.7 pF C_b and returns to a sink-bias line through a 300 kOhm R_b,
       bypassed while rst_int is high. Cc is 1.3 pF, because the class-AB
       stage raised the second pole. The common mode on the SAR capacitors
       stays above 10 mV, because the SAR's switch alone puts 12.5 mV at tt
       and 32 mV at ss_cold on a step with no output common mode (design
       notes).
     - ``cm_step`` row, open, with ``cm_step_pin_mv`` printed beside it;
       ``settle`` and ``model_agreement`` rows; the step plot in the design
       notes.
   * - 34
     - CI had little room left. An idle clean clone took 29.6 minutes on
       8 cores on one machine, 1700 s of them in the spec check, and the
       standby testbench and the macro will add theirs.
     - moderate
     - The reset testbench's reference reset is 120 ns instead of 400 ns.
       The conversion and start-up testbenches let the time step grow to
       0.5 ns between edges and the reset testbench to 0.2 ns, with the
       truncation-error tolerance (trtol) at 1 for every transient. Each
       figure that a row judges moved by less than 2 % at the corners tried,
       except ``reset_wake`` at tt and ff_hot, errors of 4 to 5 uV that moved
       by 0.1 and 0.4 uV, inside the old deck's own step error. The summed
       run time of the spec check fell from about 8050 to 4670 s on one
       machine (1083 to 641 s of wall time on 8 cores), with the new reset
       phase included. Since row 40 the conversion and standby testbenches,
       whose levels are held 400 to 550 ns, let the step grow to 1 ns.
     - The summed run time of the spec check, measured from each run's
       files in a whole run.
   * - 35
     - The amp_en edge drains the sink-bias line. The o1 plate of each C_b
       sits at VDD in SLEEP and BIAS and falls by about 1 V at amp_en while
       the bypass ties the gate to its line. vbn through an RC would take
       that charge from the 20 uA reference and from both tails.
     - serious
     - The sinks have a line of their own, a 26/1 um diode fed with 60 uA
       from its own PMOS branch in gs_bias. vbn does not reach stage 2. From
       BIAS on the o1 plates sit on vbo near their running level, which the
       10 uA line reaches within a standby but not within a wake's BIAS.
     - The conversion testbench prints ``vbs_droop_mv`` and
       ``vbs_recovery_ns`` beside ``vbn_droop_mv``; ``first_step`` and
       ``first_step_mismatch`` rows; the conversion testbench at ss_cold
       with the 16 uA reference in the crossing runs.
   * - 36
     - A reset phase inherits the previous output through C_b. After a long
       hold at full scale R_b relaxes each gate, and when EQ joins the o1
       nodes C_b moves the gates apart and puts several mV on the output
       that Cf stores.
     - serious
     - The R_b bypass is closed whenever rst_int is high, in every state
       before RUN and in every reset phase. It is 8/0.15 um, because 2 um
       left 1.6 mV after a reset phase at ss_cold.
     - ``reset`` row, whose testbench holds the output at +0.5 V for 1 us
       before one of its reset phases.
   * - 37
     - Lowering the sinks to 250 uA would raise o1 past the cascode margin
       at ff_hot, or need a smaller stage-2 PMOS and cost pm_cm.
     - moderate
     - The sinks stay at 400 uA at rest.
     - ``cascode_margin``, ``dc_gain`` and ``pm_cm`` rows at ff_hot.
   * - 38
     - A faster or degenerated CM loop has already failed here, on pm_cm or
       on the static CM error.
     - moderate
     - The lag stays and the CMFB is unchanged. The excursion is taken in
       stage 2.
     - ``pm_cm``, ``latch`` and ``cm_sample_mismatch`` rows.
   * - 39
     - Removing the tail does not close the model row at ss_cold_rclow,
       where the model was the slower one.
     - moderate
     - The model has two more forms, the pair's measured large-signal curve
       in place of the rate limit and the current buffer's zero fitted with
       both poles, and the two together. The bench prints each form's error,
       and the row is judged on the curve. With the class-AB sinks the slow
       corners settle later than every form predicts, because their step
       still carries a common-mode swing that a differential model leaves
       out.
     - ``model_agreement`` row at every corner, open.
   * - 40
     - Through 300 kOhm the sink gates kept the output swing for about 1 us,
       and the testbenches read final values 150 ns after each edge, so the
       full step missed 70 ns against its true final value.
     - serious
     - R_b is 5 kOhm. Each level is held 400 to 550 ns and refused if it
       still drifts by more than 5 uV/us.
     - ``settle``, ``wake``, ``startup``, ``first_step`` and
       ``standby_release`` rows.
