.. ============================================================================
.. design_review.rst : review findings and the runs that cover them
.. ============================================================================

=========================
abidqs design review
=========================

1 Plan review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and again after the first lane. Each finding
below has a failing case worked by hand, a fix that went into the plan, and
the test or run that covers it. The status column gives what the present
tree runs, from the runs named in the README. "lane", "model", "rx200",
"half", "idle", "trim", "deskew" and "logic" are the signoff benches of
signoff/abidqs.toml, which simulate the extraction of the drawn dq_rx and
the schematics of the other blocks. A finding whose part does not exist
yet is open in signoff/pending.

.. list-table:: Findings of the plan reviews
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - dq_deser moved its word out on the falling edge of wclk and the gate
       reset dqs_div after a one-cycle postamble, so the last word of every
       burst stayed in the deserialiser.
     - serious
     - Four-cycle toggling postamble and a static postamble of at least 12
       cycles. The word loads at the wclk rise half a strobe cycle after its
       last bit. dqs_div is fed and reset from the delayed strobe.
     - lane counts the wclk words of a 16-word burst (33 expected, the
       preamble word included) and compares every burst bit, the last word
       too. Logic bench and idle bench read whole bursts.
     - lane: 33 words of 33 and 0 errors at tt, ss and ff. Logic bench
       reads pass. idle: 0 errors in the first burst.
   * - R2
     - The gate grid was 5 ns and training opened it 10 ns early, so at half
       speed the gate opened before a 15 ns preamble on a released pair.
     - serious
     - Static pre- and postambles of at least 12 strobe cycles, a gate grid
       of four strobe cycles, the gate opened two grid steps before the
       latest passing position (R2 and the second review).
     - Logic bench (gate training at latencies 8 and 24, a 1.25 ns drift
       with codes held), half bench.
     - Logic bench: latency found at 8 and 24, gate_drift_1250ps passes.
       The released pair before the preamble is not modelled.
   * - R3
     - A self-synchronising PRBS7 checker counts no errors on a lane stuck
       low, so a trim with every code failing reported no failure.
     - serious
     - A check window needs its full word count, at least 48 transitions per
       128 bits and no errors.
     - Logic bench: ringing beyond the trim range, a lane stuck low, a gate
       held shut.
     - Logic bench: all three pass, the trim failure is reported
       (logic_calibration_failure, 2 cases).
   * - R4
     - Trim judged codes at the reset strobe code, up to 120 ps from the eye
       centre, and failed a lane with 50 ps of skew at 200 mV.
     - moderate
     - Coarse eye scan with both trips at a register code before the trim.
     - Logic bench on the model with skewed lanes at 200 mV and on the
       bench-made tables.
     - ss_200mv passes. Trim now reads every lane at its own centre from
       the coarse scan (byte logic note, design changes 13 to 17), and the
       skewed cases with lanes up to 150 ps late pass on the bench-made
       tt, ss and ff tables (logic bench, 23 of 23).
   * - R5
     - Faults on lane rows and the analog configuration would take CI to 45
       to 50 minutes.
     - serious
     - Faults aim at short benches (deskew, model, logic), never at the
       lane.
     - Timed whole CI run on 8 cores, recorded in the README.
     - README: CPU minutes of every bench and the wall time of the
       clean-clone run (45 minutes for commit 859c42b, faults 690 s). The
       layout fault runs LVS of dq_rx alone in seconds.
   * - R6
     - A 20 ps fine step at ss is 11.4 ps at ff, so 64 settings spanned at
       most 727 ps and no whole eye was seen at ff.
     - serious
     - dqs_delay spans two unit intervals, the lane skew and a step at ff in
       both modes (1.46 and 2.8 ns) with 16 coarse and 16 fine codes.
     - dqs_delay deck at tt, ss and ff, both rates. lane prints the strobe
       path span (``dqs_delay_span_ps``).
     - dqs_delay deck: 1611 ps at ff at full rate, 3236 ps at half speed.
   * - R7
     - Four settling cycles were shorter than the 52 ns checking pipeline, so
       each eye edge was found one setting late.
     - moderate
     - Each measurement waits for the pipeline latency plus two cycles, then
       checks one PRBS7 period.
     - Logic bench case with a known eye edge.
     - Logic bench: known_eye_edge passes.
   * - R8
     - 150 ps at ff and 10 ps at ss need an ss to ff delay ratio of at most
       2.07. MIM loads give 2.3 to 2.6.
     - moderate
     - Switched MOS loads, range aimed a little above 150 ps at ff.
     - deskew bench at ff and ss (deskew_range, deskew_step).
     - deskew: 175.8 ps at ff, largest step 8.5 ps at ss.
   * - R9
     - Trip points from a fixed 20 uA moved 1.28 to 1.38 times over
       temperature, so 31 steps could not give both range and step.
     - moderate
     - 6-bit codes a side, DACs biased from a replica of the input pair
       current.
     - Trip tables at every corner in lane and model, and the trim bench.
     - lane: tops 231/232, 276/259 and 200/209 mV at tt, ss and ff, largest
       step 4.7 mV.
   * - R10
     - The strobe could settle one unit interval late, where every word
       shifted by one bit, and nothing trained the bit slip.
     - serious
     - A 16-bit marker after the preamble sets the bit slip, and the eye
       scan keeps the earliest complete eye.
     - Logic bench with the scan started above the second eye. lane
       compares its bits at the alignment that training gave.
     - Logic bench: scan_above_second_eye passes. lane: 0 errors at the
       trained alignment at every corner.
   * - R11
     - Trim at the lowest passing code left one DAC step of hold margin, so
       5 mV of noise flipped the comparator about four times a PRBS7 period.
     - serious
     - Trim finds both edges of each side's window and keeps a margin above
       the lower edge, and the model counts false flips.
     - Model bench prints margin_ui with false flips counted. lane runs on
       neighbour seeds that training never saw.
     - model: margin_ui 0.399, 0.250 and 0.540 at tt, ss and ff on the
       bench-made tables (logic bench note, section 4.2), false flips
       counted up to the last sample of each run (model note, design
       change 6). lane: 0 errors on unseen seeds.
   * - R12
     - The training-time table left out the read latency, 66 us at a
       latency of 24.
     - serious
     - Pipelined reads after gate training, each result tagged with its
       code.
     - model bench at latencies 8 and 24, logic bench.
     - model: 33.8 us at a latency of 24 at tt (limit 40).
   * - R13
     - Idle exit could not meet 100 ns at any read latency.
     - serious
     - en rises L - 5 cycles after the read request that follows an exit.
     - idle bench at every corner, logic bench idle case at latencies 8 and
       24.
     - idle: first bit 71.2 ns after exit at tt, 0 errors. Logic bench
       idle_exit passes.
   * - R14
     - The transistor benches could not fit in CI: 1,740 instances, 80 CPU
       minutes a lane corner.
     - serious
     - At most 900 instances in the lane, dqs_delay merged into one line of
       at most 300, dq_deser redrawn, block measurements within 5 CPU
       minutes, no waiting time simulated.
     - Every bench prints cpu_s, the README sums them.
     - 925 instances with the extracted dq_rx, over the 900 (dqs_delay 276
       with its buffered multiplexers, dq_deser 187, dq_rx 186, every finger
       an instance). lane: 18.9 to 20.1 CPU
       minutes a corner in the CI run of commit 859c42b, and the benches
       sum to 174.3 CPU minutes, about 191 with the faults, but about 206
       and 212 in the two runs before it, against the plan's 200 (README).
   * - R15
     - The trim rule and the measured hold excursions left the midpoint of
       the trips about 10 mV off with no mismatch.
     - serious
     - Both trips the same number of codes below the tops of their windows,
       two thirds of the narrower window, and trip DACs that reach the
       first peak plus 3 sigma at every corner.
     - trim bench on 20 mismatch samples, logic bench unequal windows.
     - trim: residual offset at most 6.51 mV on 20 samples of the
       extraction. Logic bench unequal_windows passes.
   * - R16
     - One middle trip code could not serve both swings in the coarse scan.
     - moderate
     - The scan runs at a register code, a quarter of the range, and
       retries at an eighth and three eighths.
     - Logic bench at 200 mV on the ss tables, rx200 bench.
     - Logic bench ss_200mv passes at an eighth. rx200: 0 errors in 262
       bits at ss.

2 Second review of the plan
===========================

A second reading of the plan, also without simulation, raised four cases.
Each is listed with the outcome in the present tree.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 5 35 30 30

   * - No.
     - Case
     - Rule or fix
     - Status
   * - S1
     - Lanes pick eyes one unit interval apart when one lane's first eye has
       no visible left edge.
     - Eyes are chosen as a set, every lane's eye complete and all centres
       within half a unit interval of each other.
     - Built in the byte logic. Logic bench skew_across_eye_edge passes.
   * - S2
     - The strobe delay span was budgeted on the smallest eye.
     - Span of two unit intervals plus the lane skew and a step in both
       modes at ff.
     - dqs_delay spans 1611 ps at ff at full rate and 3236 ps at half speed.
   * - S3
     - Word alignment ran before per-bit deskew.
     - Word alignment after deskew and a final marker check on all eight
       lanes.
     - Built in the byte logic. Logic bench lane_150ps_early passes.
   * - S4
     - Gate training accepted lost preamble edges, leaving one strobe cycle
       of margin.
     - Open two grid steps before the latest passing position.
     - Built in the byte logic. Logic bench gate_drift_1250ps passes, the
       gate opening 4.6 to 6.6 strobe cycles ahead of the first toggle.

3 Review of the revision for the flow
=====================================

The byte logic first analysed its maps in wide combinational passes, and
Yosys did not finish them. The plan was revised so that every analysis
folds its results as they arrive and the logic goes through the stock
flow with an SDC for its two clocks. A third reading of the revised plan,
again without simulation, gave the findings below. The status column names
the runs of this tree; the logic bench and byte_train figures come from the
model with the corner tables of tests/cases/tables.

.. list-table:: Findings of the review of the revision
   :header-rows: 1
   :widths: 5 28 8 25 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R17
     - A coarse scan folded lane by lane kept each lane's best run and lost
       the taps that all lanes share, so the strobe could land outside some
       lanes' eyes.
     - serious
     - Each lane keeps its 16-tap map, the common run is folded on the AND
       of the eight registered pass bits, and each lane keeps an "any pass"
       bit for its retries.
     - Logic bench cases common_taps_skew_150ps_tt, _ss and _ff (eight
       lanes skewed by up to 150 ps, lanes whose own longest run misses
       the common run).
     - The three cases pass on the folded logic, with the codes that the
       logic before the fold gave on the same tables.
   * - R18
     - At ff the line's delay falls back at each coarse boundary, so an eye
       scan folded in raw code order closes a one-step run at an edge in
       that band.
     - serious
     - The scan is read and folded in the order of the delay-linear
       position scale.
     - Logic bench case ff_edge_in_fallback_band (a lane edge between
       codes (5, 15) and (6, 0)).
     - Passes.
   * - R19
     - An analysis pass after each step would push training past 40 us.
     - moderate
     - The fold adds no read and no wait.
     - training_time at tt, ss and ff (model), byte_train against the
       logic before the fold.
     - No read or wait is added and the codes are unchanged, but the fold,
       its timing stages and the lane-serial analyses add 61 cycles at
       every corner and latency: 35.86, 35.98 and 36.46 us at a latency
       of 24 on the tables of tests/cases (35.25, 35.37 and 35.85 before),
       37.20 us at ff and a latency of 8 (byte_train). Within 40 us, more
       than the few cycles the fix allows.
   * - R20
     - set_max_delay -datapath_only is not OpenSTA, and a clock group
       would have silently dropped the bound on the Gray pointer.
     - serious
     - No clock group. The Gray pointer is bounded by set_max_delay
       -ignore_clock_latency 5.0 to the first synchroniser stage, the
       storage to the read side by 10.0 at pin level, and the flow bench
       fails on any unconstrained endpoint.
     - Flow bench (make flow): unconstrained endpoints, slacks, the FIFO
       crossing paths in its timing report. tests/test_flow.py for its
       parser.
     - The SDC is built as given. On the run of rtl 6ddbc00, stopped after
       the clock tree, 0 unconstrained endpoints, and the Gray pointer,
       rst_n, quiet and q met their bounds. No routed run yet.
   * - R21
     - A byte logic of about 20,000 cells would take the flow over 20 CPU
       minutes and CI over its budget.
     - serious
     - At most 15,000 cells and 20 CPU minutes for the flow, and 11 CPU
       minutes won back from the benches before the flow joins CI.
     - Flow bench prints cells and cpu_s; the README sums the benches.
     - Not met. With the analyses lane-serial the logic maps to 16,422
       cells (Yosys with abc on the tt Liberty, 23,284 before), and a
       no-wire run at the slow corner shows no violating path. The flow
       on it at 55% utilisation left -2.78 ns after the clock tree, and
       its pin access alone, which the flow runs in global and
       again in detailed routing, took 26 CPU minutes on 38,761
       instances, so the flow bench stays out of CI (signoff/pending,
       byte logic note, section 9.3). The block measurements were
       shortened (lane note, section 4), but the CI run of commit 3f5ceec,
       on a loaded host, summed 303 CPU minutes of benches.
   * - R22
     - At ff, 1.89 V, 105 C the falling trip current held out high through
       rst; a burst's first zeros read as ones.
     - serious
     - rst holds st low through the decision header.
     - rx_exit row, make exit
     - Met at every crossing.
   * - R23
     - Trim windows came from DC trips; read on the receiver, they do not
       follow the offset, so the logic's rule leaves it.
     - serious
     - Trim bench reads each code on the receiver.
     - offset_trimmed
     - Not met: 47.80 mV; four mends failed.
