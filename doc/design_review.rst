Design review
=============

The plan was reviewed before design by readers who took no part in it. They worked concrete cases by
hand at the worst corner and reported only faults they could show. A second reading of the plan added
cases S1 to S3. Each fault below was fixed in the plan before the circuit was drawn, and no limit was
eased. The last column says which bench or row covers the case and whether it has been run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - High-side diode M4 with its isolated p-well on vrect. In the blocking half cycle the port falls to
       about 0.1 V and the p-well to drain junction clamps vrect near 0.8 V.
     - Blocks every RF row
     - Body of M4/M8 (and M3/M7) on the port, isolation on vrect.
     - Rectifier bench and function bench at tt (run).
   * - R2
     - Rectifier drop at slow_cold. Diodes with the body on the substrate reach only 1.20 V at 4.2 Vpp
       and 0.90 V at 3.6 Vpp, against needs of 1.23 V and 1.06 V.
     - Blocks vout_10 at slow_cold
     - Bodies of M3/M7 and M4/M8 on their port, short M2 and M3.
     - Rectifier bench at slow_cold, 3.6 and 4.2 Vpp (run). Still missed there, by 41 mV at 4.2 Vpp and
       96 mV at 3.6 Vpp, with five sizings recorded in the rectifier notes. The slow_cold rows that need
       the headroom stay pending.
   * - R3
     - One reset tap below fb cannot serve both ranges. A tap set for the 1.2 V range releases only
       above 97.5% in the 1.0 V range.
     - Blocks reset_release in one range
     - PMOS range switch across a segment between vout and fpor, so the string below fpor is the same
       in both ranges.
     - startup bench at range12 0 and 1, reset_release and reset_release_mismatch (run by CI). The tap
       was later moved to 94% with 2% hysteresis, after the fade case of S2.
   * - R4
     - Phase margin at no load. With a 2 uA tail, Cc of 10 pF and 40 pF on vout the margin is 34 degrees
       in the 1.2 V range and 11 degrees in the 1.0 V range.
     - Blocks phase_margin at 0 uA
     - 1 uA tail, 1.8 uA bleed from nbias, Cc near 20 pF.
     - loop bench at 0 and 40 uA in both ranges at every corner (run, 68 to 86 degrees).
   * - R5
     - Dropout at slow_cold. A pass device sized for 0.15 V carries only 28 uA from 0.10 V of headroom,
       the amplifier rails and the loop gain collapses.
     - Blocks phase_margin at slow_cold
     - Pass device for 0.08 V at 48 uA at slow_cold.
     - loop bench at slow_cold (run, 73 degrees or more). Regulation at 3.6 Vpp at slow_cold is limited by
       the rectifier (R2).
   * - R6
     - Start-up overshoot. Before nbias exists the gate follows vout through Cc and vout overshoots to
       1.34 to 1.50 V while the reset delay runs out.
     - Blocks reset_release
     - Gate pull-up towards vrect while fb is above vref, at least 1.5 Cc dVrect/dt.
     - startup bench, reset_release and reset_release_no_load (run at every corner). The ramp still
       overshoots before reset releases, most at fast_hot.
   * - R7
     - 300 cycles do not prove steady state, since the storage time constant is 1 to 1.7 us. vrect can
       still be 150 mV from its end point with a drift under 10 mV.
     - Risks every RF row
     - .ic on vrect alone, secant correction of that start until slope times time constant is under
       2 mV, residual printed, failure when it is not reached.
     - function and regulation benches, which print residual_mv and fail a point that does not settle
       within four runs (run). The measured time constant is 0.3 to 1 us.
   * - R8
     - A comparator against the target cannot pick the nearer of two codes, so the trim residual is a
       whole step.
     - Risks vout rows
     - Search against a threshold offset by half a step (see S3 for the direction).
     - The regulation bench searches every corner and sample with the tester comparator at the target
       plus half a step (run by CI). sar_tb, over starting errors across the trim range, is not built
       yet (pending).
   * - R9
     - Trimming the PTAT segment changes the reference drift by 0.24% per code between 27 and 85 C.
     - Risks vout_10 at fast_hot
     - The trim scales the whole reference, switches at the gnd end of the string.
     - reference bench at codes 4, 8 and 12 at every corner (run). The reference is current-mode, so the
       trim scales it with no change of drift.
   * - R10
     - The trim pass and the measured run see different mismatch draws.
     - Risks every mismatch row after trim
     - Both use the whole netlist through the sign-off's netlist and the same seed.
     - Regulation bench (run by CI). One sample at tt was checked once: the table and the RF deck held
       at the table's condition agree within 1 uV at the chosen code (doc/notes/trim-search.md).
   * - R11
     - M1 conducts backwards if node X lags the carrier, costing 40 to 80 uW.
     - Risks efficiency
     - Short M2 and M3, Cx/gm2 well under 170 ps.
     - Rectifier bench prints M1's reverse charge per cycle (run, 22.6 fC at tt). The mirror stack takes
       37 uA at tt, far above the plan's 5% of the load, because a weaker stack loses vrect.
   * - R12
     - CI time was over-counted.
     - Minor
     - Per-point budget of 90 s, CI near 15 minutes.
     - CI run time and the CPU time of one RF point in the README.
   * - S1
     - At slow_cold from RF-on with empty capacitors, the 1 uA tail alone must discharge Cc by 0.65 V,
       which takes 13 us against the 5 us settling limit.
     - Blocks model_settle on transistors
     - Gate pull-down of about 20 uA that acts only while fb is well below vref.
     - startup_settle row on the startup bench (run at every corner). The model, when built, must include
       Cc and both gate paths.
   * - S2
     - A slow rise of vrect that stalls near 0.9 V starves the reference. The loop regulates to a low
       vref, fpor still sits above vref, and reset releases with vout 33% low.
     - Blocks reset_release in use
     - A headroom detector that does not depend on vref holds reset and restarts its delay.
     - reset_slow_ramp and reset_fade rows on the startup bench (run at every corner).
   * - S3
     - With the threshold at the target minus half a step, a search that clears a bit when vout is above
       ends one code low, with up to 1.5 steps of error.
     - Risks vout rows
     - Threshold at the target plus half a step, and a logic bench that checks the final vout within half
       a step over starting errors that span the trim range.
     - The regulation bench's tester comparator sits at the target plus half a step, so each run ends
       on the highest code not above it (run by CI). sar_tb is not built yet (pending, with this rule in
       its entry).

Review of the first circuit
---------------------------

The landed circuit was read and its faults reproduced in simulation on the landed netlists, at the
corner named. The runs named below are from the combined circuit, schematic apart from the drawn
bh_cstore, bh_div and bh_ota.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The start-up paths of bh_pass form a fast on/off loop behind RZ. fast_hot, slow ramp: the gate
       jumps between 0.8 and 1.7 V every 120 to 200 ns, 13.8% release error.
     - Blocks reset_slow_ramp
     - About 20 variants of the paths themselves did not reach 10% (doc/notes/ldo-slow-ramp-recovery.md).
       The reset block now holds reset while vrect rises faster than about 0.17 V/us and restarts its
       delay on every trip, so release waits for the paths to settle.
     - reset_slow_ramp, 2.9% at fast_hot, and the load-step rows step_ringing and step_settle at every
       corner (run by CI). With bh_pass drawn, the wiring on the pull-up's threshold node made the
       pull-up ring after the load step down, so its threshold node now carries a current-limited
       diode load (doc/notes/layout-pass-device.md): 0 crossings at every corner, and regulation_still
       at most 0.86 mV.
   * - T2
     - The reference follows the slope of vrect: 1.03 V during the 2 us ramp, 13.8% output overshoot
       at tt and 21.1% at fast_hot.
     - Blocks the plan's 5% overshoot
     - A 58 fF capacitor from vrect through about 270 kOhm of rhigh into the PTAT resistor cancels the ramp current;
       larger mirror and copy devices (doc/notes/reference-ramp-error.md).
     - startup_overshoot, 0.01% at tt and slow_cold, still 11.3% at fast_hot with bh_pass drawn
       (pending, attempts in doc/notes/reference-start-up-spike.md and
       doc/notes/startup-whole-regulator.md).
   * - T3
     - Reset asserts late on a carrier loss: rst_n falls with vout 26.6% low at tt.
     - Blocks reset in use
     - A slope detector on vrect asserts reset when vrect falls faster than about 0.03 V/us.
     - reset_carrier_loss and reset_carrier_return, at most 6.8% at every corner (run by CI).
   * - T4
     - The 1.0 V range runs in dropout at 3.6 Vpp even at tt, so trim cannot lift a low sample.
     - Blocks vout_10 and its mismatch row
     - Pass device four times wider, high-side diodes twice as wide, antenna retuned to 116 nH
       (doc/notes/ldo-low-range-dropout.md).
     - vout_10, 0.9875 V at slow_cold, and vout_10_mismatch, 0.9855 to 0.9994 V after trim in nine
       samples (run by CI). Sample 4 holds reset at that point, since its headroom detector trips at
       1.075 V (pending, doc/notes/reset-headroom-detector.md).
   * - T5
     - Reset releases on an output still too high, +7.9% at fast_hot.
     - Blocks reset_release
     - The delay counts only once vrect stops rising, and every comparator trip restarts it.
     - reset_release, 2.9 to 3.0% at fast_hot (run by CI).
   * - T6
     - 100 us and 1 ms ramps stop the simulator as fpor crosses vref, on the latched comparator loads.
     - Blocks slow supplies
     - Comparator without a latch, hysteresis in time, current-limited Schmitt feedback
       (doc/notes/reset-slow-ramp-timestep.md).
     - reset_ramp_100us and reset_ramp_1ms at every corner, at most 6.4% (run by CI).
   * - T7
     - The isolbox p-well junction's charge steps at fcs times its potential and stops RF runs.
     - Blocks RF rows at the corners
     - fcs of each isolbox junction is set after every reset to where no step is left
       (doc/notes/rectifier-isolbox-timestep.md).
     - Every RF corner point of vout_12 runs, including slow_cold at 4.6 Vpp that stopped before
       (run by CI).
   * - T8
     - The loop bench accepted any operating point with fb at vref.
     - Risks phase_margin
     - The bench also holds vrect within 10 mV of vdd and the loop gain at 1 Hz at 35 dB or more, and
       corrects its source until vrect is within 2 mV.
     - phase_margin and phase_margin_mismatch at every corner (run by CI). Newton starts from a
       nodeset at the regulated point, and the RF point holds vrect through the fallback
       (doc/notes/regulator-operating-point.md).
   * - T9
     - The untrimmed spread (vref sigma about 2.8%) nearly fills the trim range.
     - Blocks mismatch rows after trim
     - Mirror and copy devices four times the area (doc/notes/reference-spread.md).
     - Reference bench, 20 samples: sigma 2.3%; untrimmed_error_mismatch 0.2 to 3.5% and every
       mismatch sample trimmed into its window (run by CI).
   * - T10
     - A load step between 20 and 40 uA, in the step bench with its 34 kOhm source, asserts reset: 0.7
       to 4.6 us after the step down, where vout stays within about 10%, through the rising-slope
       output of the reset block.
     - Spurious reset in use
     - The rising slope only restarts a delay that still counts, through two NMOS devices gated by rise
       and hold, and no longer drives clear (doc/notes/reset-load-step.md).
     - down_reset_us of the step bench, 0 us at every corner in both ranges (run by CI), inside
       step_no_reset.
   * - T11
     - The tag's logic, drawing 40 uA once released, resets itself, from RF-on at tt and on every load
       step up.
     - Tag never runs
     - Open (doc/notes/reset-tag-load.md).
     - powerup_no_reset and step_no_reset, pending (run by CI).
   * - T12
     - slow_cold, 1.0 V range, RF-on at 3.6 Vpp, drawn rectifier: vrect settles below the headroom
       detector's 0.989 V; reset never releases.
     - Tag never runs
     - R1 to R5 at 270 um: 0.957 V.
     - make powerup-drawn (outside CI).
   * - T13
     - fast_hot, vrect rising slowly through 0.6 V: a starved nbias makes every condition read good;
       reset releases at 40% of vout.
     - Early release
     - An NMOS on vref holds ready low until vref is up.
     - reset_ramp_10ms, reset_slow_return (run by CI).
