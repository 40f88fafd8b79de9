Design review
=============

The plan was reviewed before design work by reading and arithmetic alone, by reviewers with no part in
it, who worked concrete failing cases through it. A second reading of the plan added S1 to S3. Each
case that held is kept below with its fix and the test or run that now covers it. "Not built yet"
means the part that carries the fix does not exist yet, and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A bang-bang loop with whole-code proportional gain and three words of latency limit-cycles by
       3 to 4 codes, and by 74 to 116 ps under the jitter-tolerance stress, more than the timing budget.
     - high
     - Fractional proportional gain (default 1/2 code), latency of at most two words, dither booked
       from the bit-exact model, eye-width target 0.55 UI.
     - Not built yet (logic and model).
   * - R2
     - Offset calibration that stops near 50 % ones times out on most good dies, because adjacent
       trim codes read 16 % and 84 % with the slicer noise.
     - high
     - Binary search on the sign of the majority, keep the code at the crossing nearer one half, time out
       only when both end codes give the same majority.
     - Not built yet (logic).
   * - R3
     - The 100 nF couplings take the first TX bit as their operating point, so up to 325 mV of offset
       reaches the slicers. The clock receiver's couplings start off too.
     - high
     - TX and clock sources sit at their common mode through the operating point, clock couplings with
       a time constant of 6 ns or less.
     - Lane bench prints ``slicer_mean_mv``.
   * - R4
     - Retiming every slicer output on ckd misses e1's setup at slow and d0's hold at fast.
     - high
     - Retime d0 and e1 on ckdb, d1 and e0 on ckd, then all four on ckd.
     - Built into ``deser``; ``benches/unit/deser_words.sp`` and ``deser_margin.sp``, and the lane's bit comparison at three corners.
   * - R5
     - A margin offset added before the edge interpolator's 16-code shift lets the phase detector pull
       the scan centre back by up to 26 codes at 200 ppm.
     - medium
     - Edge = loop + 16, data = loop + offset, scan with the loop running.
     - Not built yet (logic).
   * - R6
     - Peaking taken only from DC attenuation leaves -11 dB of DC gain at 13 dB of peaking and shrinks the
       long-run level to 183 mVppd.
     - medium
     - Whole-CTLE gain at 1 GHz of at least +6 dB at every code, unequal segments.
     - ``ctle`` bench prints ``gain1g_min_db`` (7.6 dB at slow, schematic).
   * - R7
     - Clock duty errors of 2 % move the sampling phases with the code by 30 to 60 ps.
     - medium
     - Duty of 50 +-0.5 % in the clock receiver, sampler phase error over the 64 codes of 10 ps or less.
     - Lane bench prints ``clk_duty_pct``. ``benches/unit/pi_phase.sp`` (schematic, tt) puts ckd within
       4.2 degrees INL over the 64 codes, but ckdb spreads by 28 ps, over the 10 ps. Still open (listed
       under ``pi_inl``); the signoff ``pi`` bench is not built yet.
   * - R8
     - Calibration that ties only the slicer inputs to vcm never trims the CTLE's own offset.
     - medium
     - Gate-side cal switches in the boost stage, trim range of +-60 mV with an LSB of 2 mV or less.
     - Built into ``ctle_hf``. Still open: R_on x C_gate is about 70 ps at slow on the DC path against
       10 ps. The lane with mismatch samples is not built yet.
   * - R9
     - A stop time of 191 UI ignores 8 to 13 ns of flight and the deserialiser latency, so fewer than 127
       bits reach the words.
     - medium
     - Stop time of 64 warm-up UI, 127 bits, the flight time and the latency.
     - Lane bench prints ``bits_checked`` (locked row ``prbs_bits``).
   * - R10
     - One slicer's reset is its neighbour's sampling edge on the shared input node, a kick of up to
       5 mV missing from the budget.
     - medium
     - Kickback of 3 mV or less with the neighbour clocked, booked in the budget and the model.
     - ``benches/unit/slicer_kick.sp`` (schematic, block alone); not yet in a model.
   * - R11
     - The logic's only clock comes from the interpolator that it controls, and an illegal select at
       power-up can stop it.
     - high
     - Every (sa, sb, w) gives a running clock; interpolator encoder with an asynchronous reset to code 0.
     - ``benches/unit/pi_random.sp`` for the block (eight random control words, clock running in all
       eight windows at tt, schematic); the encoder is not built yet.
   * - S1
     - Offset calibration starts before the board couplings have charged. With discharged couplings the
       replica takes 435 us (tt) and 606 us (slow) to bring vcm within 10 mV, and vcm is only 94 mV (tt)
       and 67 mV (slow) after the 7 us that calibration takes, so the trims are found far from the trip
       point.
     - high
     - A wait state before offset calibration sized for the slow corner's charge time with margin
       (1 ms), and the coupling limit stated in the datasheet.
     - ``benches/unit/vcm_startup.sp`` (schematic, tt and slow); the wait state is not built yet (logic).
   * - S2
     - A margin-scan jump from +12 to -12 flips the edge-bank select while it carries 12 of 16 units,
       which jumps ckd by 375 ps and can give a runt pulse on the clock that the logic itself runs on.
     - high
     - The encoder walks one code per word clock to any new offset or override, flipping a select only
       at zero weight of its bank.
     - The lane bench's own code table obeys the rule (``tests/test_lane.py``); the encoder and its
       cocotb assertion are not built yet.
   * - S3
     - The shipped C_comp would come from the pad and termination alone, without the CTLE input (87 to
       156 fF per side by corner), and the IBIS check sweeps the same netlist, so it can't see the gap.
     - medium
     - Both the shipped and the check sweep use the pads, the termination and the biased ``ctle_hf``
       input in normal mode, as the ``rl`` bench already does.
     - ``rl`` bench includes the CTLE input; the IBIS sweep is not built yet.
