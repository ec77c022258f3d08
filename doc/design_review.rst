Design review
=============

The plan was reviewed once before any design work, by working concrete cases through it at the worst corner. A second round of cases came later, again from the plan and the specification alone. Each finding is kept here with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. Figures name the run that made them; "schematic" means the transistor netlists without extraction.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Power at typical with a checkerboard read and write every cycle comes to 3.1 to 3.7 mW against the 3.0 mW limit, mostly from 16 latches switching about 250 fF each and ridge_cal's flip-flops clocked all the time.
     - Serious
     - SAE is a pulse that ends once the output latch has captured, and ridge_cal's clock stops at CAL_DONE. The trim units are three 1 x 1 um MIMs in series with floating off units, so each integrating node needs less capacitance for the same step, and the input pair was cut to two fingers of 1.75 um. Power at tt is 2.95 mW, within the limit but not with the 10% margin aimed for. Nine attempts are recorded in doc/failures.md.
     - Row power (macro at tt in ``signoff run signoff/ridge_sense.toml``, 2.94 mW, with the per-supply breakdown in the README). Latch energy from the read bench at tt (``signoff sim signoff/ridge_sense.toml read --corner tt --samples 0``: 507 fJ reading a 1 and 391 fJ reading a 0 on the schematic).
   * - R2
     - A 300 ns transient of a 5,000-device macro takes about 20 minutes a corner, so CI overruns 30 minutes.
     - Serious
     - One macro run a corner serves the function, calibration, access and power rows. The circuit was cut from 8,825 to about 4,400 transistors, the deck uses KLU, a 200 ps step limit and a relative tolerance of 2e-3, and the pattern was shortened (see the README's notes on the macro pattern). With the three-MIM trim units a macro run still takes 21.8 minutes of one core at tt, over the 10 minute aim, so the five macro runs set CI's length.
     - The clean-clone CI run of commit fb24611 took 56.5 minutes on 8 cores, over the 30 minutes aimed for. A macro run takes 21.8 minutes of one core at tt on its own and 31 to 35 minutes beside the other benches, and the 60 offset samples, each a calibration and two trip searches, share the remaining cores meanwhile (README, CI run time).
   * - R3
     - At fs_hot a pure-NMOS read stack is slow while a CMOS delay chain is fast, so the RBL swing at SAE falls to about 125 mV and the read-1 margin to 5 to 18 mV.
     - Serious
     - The SAE chain's falling edges pass through two series NMOS sized like the read stack. The read-1 budget is set at fs_hot and ss_cold.
     - Row function at fs_hot. Project rows read1_margin and read0_margin, at least 40 mV at the SAE instant with 12 mismatch samples at every corner (read bench in the clean-clone CI run of commit fb24611; worst 202 and 98.6 mV, both at fs_hot).
   * - R4
     - Leaving SLEEP, VREF recovers through the ladder with a time constant of 2 to 8 ns, so the first reads can fail.
     - Serious
     - The ladder is cut at its bottom, so VREF rests at VDD in sleep. RE stays low for a wake time of 8 cycles.
     - The macro pattern enters SLEEP with CLK stopped, waits 8 cycles with RE low and then reads three rows, at every corner.
   * - R5
     - With write latches open while CLK is low, the new data reaches WBL while the old row's WWL is still high at ss_cold, so the old row takes the next word.
     - Serious
     - D, WA and WE are flip-flops on the CLK rise.
     - The macro pattern writes a word whose D changes 0.15 ns after the CLK rise and reads back the word captured at the rise.
   * - R6
     - The SAR stops on the last code before the sign flips, so the residual is up to one LSB, and unscaled switch parasitics bend the 31 to 32 step.
     - Minor
     - One LSB is budgeted. Every bit is built of repeated unit capacitors whose switch fingers scale with the weight.
     - Project row trim_lsb (at most 4 mV at every corner) and row offset_trimmed.
   * - R7
     - Calibration does not see the RWL's overlap kick or the precharge device's turn-off charge.
     - Minor
     - The calibration switch is a PMOS the size of the precharge device on the same phase. The offset bench measures the trimmed offset in read configuration, with the RWL of a cell storing 0 firing.
     - Row offset_trimmed.
   * - R8
     - A trim bank with its two sides exchanged still gives 85 mV of span when the span is taken as a magnitude.
     - Minor
     - span_mv is signed with the design's polarity, so an exchanged bank gives a negative span.
     - Row trim_span, and the planted fault tests/faults/trim_sides_exchanged.patch, which exchanges the two sides and is caught by trim_span (faults check of ``signoff run signoff/ridge_sense.toml``).
   * - R9
     - After a 0 is written over a 1, the read cell's stack node sits near 0 V and takes charge from the RBL when the RWL rises.
     - Minor
     - Budgeted. With the 0.42 um read stack the share is 9.1 mV at fs_hot and 11.2 mV at ff_hot (ad-hoc column run).
     - The macro's inverse pass writes a 0 over every stored 1 and reads it back, at every corner.
   * - R10
     - An SAE chain gated by an unlatched RE drops a real read when RE falls before SAE.
     - Minor
     - The SAE chain takes REL and CALL from the read decoder's latches.
     - Row function, every corner.
   * - R11
     - A ladder fault moves the model and the transistors alike, so no gated figure moves.
     - Minor
     - The project's own rows on the model's read margins gate at every corner, and the circuit fault aimed at them is an SAE chain two stages short.
     - Rows model_margin0 and model_margin1 at every corner (model bench in the clean-clone CI run of commit fb24611: 88.3 and 109.7 mV at the worst corners). The planted fault sae_chain_short brings margin1_mv to 22.5 mV at fs_hot in the faults check of the same run.

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The WWL drivers open at the CLK rise while the WA and WE flip-flops and the predecode still select the previous row, and the D flip-flops already swing WBL to new data. It held for the plan: with the enable taken straight from CLK, the enable led the settled predecode by 0.16 to 0.25 ns at tt and ff_hot, and an unselected wordline rose to 0.59 V at tt (0.33 V at ff_hot). No word was lost without mismatch, which is why a corner run alone would pass.
     - Serious
     - The WWL enable starts from CLK through a 16-stage delay of equal widths and ends with the CLK fall. It then trails the settled predecode by 0.13 ns at ff_hot and up to 0.41 ns at ss_cold, and unselected wordlines stay under 7 mV at all five corners.
     - The macro pattern follows the last write with WE low, the same row on WA and inverted D, and reads that row back after sleep; during the wake time it writes one row and then drops WE with a new row and inverted data. Project row write_unselected_wordline holds the highest unselected WWL to 200 mV with 12 mismatch samples at ss_cold and ff_hot (write_race bench). With the enable taken straight from CLK in a scratch copy, the same bench gives 1.27 V at tt.
   * - S2
     - A full swing of a write bitline couples into the floating RBL in the same cycle, and neither budget carried it. It held: with a VSS wire between the RBL and each write bitline, the residual coupling of 0.4 fF moves the RBL by 16 mV at 1.62 V and 20 mV at 1.98 V when one write bitline swings alone (ad-hoc column run). WBL and WBLB swing in opposite directions, so they cancel when their edges line up.
     - Minor
     - rf_array carries the RBL-to-WBL and RBL-to-WBLB capacitors, and both read margins carry a 16 mV term. The read-0 margin at the SAE instant is 125 mV at tt (read bench).
     - Every macro cycle reads one row while writing another with the write bitlines swinging, at every corner.
   * - S3
     - Codes set at -40 C and 1.62 V and held while the part warms to 85 C and 1.98 V, since the trim's strength follows the overdrive while the offset it cancels does not.
     - Minor
     - None needed so far: the residual after the move in either direction stays within the limit (at most 3.63 mV on two mismatch samples at tt, against 5 mV). The case is kept as a project row.
     - Project row offset_drift, which calibrates at one extreme and reads at the other with the codes held, both ways.
   * - S4
     - A short SAE pulse can end before a near-balanced calibration decision resolves, so the SAR records the previous trial's decision. It held: a read-length pulse at ss_cold left the old Q once in two decisions placed 0.4 mV from the trip after the opposite decision.
     - Minor
     - While CAL is high, SAE stays asserted until CLK falls. Both such decisions then reach Q, resolving 1.37 ns after SAE at ss_cold.
     - Project row calibration_stale_decision at tt and ss_cold.

Later round: the drawn slice
----------------------------

A third round read the plan's section on the drawn slice against the specification and the measured notes, and worked its budgets by arithmetic. Each finding below names the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The first power budget could not be reached: the schematic slices already drew 1.69 mW against 1.65 mW allowed for drawn ones, and 12 fF on each integrating node adds about 0.24 mW, so 16 drawn slices came to 3.1 to 3.3 mW.
     - Serious
     - The budget starts from the measured 3.69 mW of the first drawing and spends the plan's levers: SAE off the trim field (38.7 to 7.1 fF of wiring a slice), the sense row at 224 um instead of 448 um, smaller resets and row-line buffers (schematic levers in doc/failures.md, "Power over the limit"), and X joined once across the corridor. The tail cut was measured on the schematic and not kept. The 1 ns decision at ss_cold then needed a 6.9 um tail and a larger output path, and the power row stays open with its attempts.
     - Row power (macro at tt in ``signoff run signoff/ridge_sense.toml`` on the extracted slice) and its pending row; the read bench's energy a decision at tt (doc/failures.md, "Second drawing of the sense slice").
   * - D2
     - No feedback capacitance closes the trim at the passive crossings: the largest step is 1.3 to 1.4 times the mean, the trim's strength spreads by 1.6 to 1.7 at a fixed MIM corner, and an off unit's weight goes as u^2/(u + CM).
     - Serious
     - The window is stated with these ratios and the crossings stay listed. On the extracted slice the off units' floating node (NR with the off groups' M nets) also bends the carries: the 15 to 16 step is about two mean steps, which keeps trim_lsb open.
     - The trim crossings of doc/corners.md rerun on the extracted slice (trim_mim_crossings in signoff/pending) and row trim_lsb at the five corners (pending).
   * - D3
     - The area target was below the legal MIM footprint: capm.11 keeps unrelated met3 1.34 um from a MIM, so MIMs on separate plates need 2.48 um.
     - Serious
     - The target is 4,000 um2; MIMs of one group share their plates. The second drawing is 14.0 x 257.8 um, 3,614 um2.
     - ``signoff run signoff/sense_slice.toml``: DRC clean on both decks and LVS matched, with the area figure of its LVS check.
   * - D4
     - The NR and M targets fought the floor plan: spreading a bit's units with their switches beside them cut the M nets from 83 to 58 fF a side but NR rose from 18 to 30 fF and the span at ff_hot fell to 45.3 mV.
     - Serious
     - A bit's units stay together in groups of four beside their own switch cell. From the draft's extraction: a group's M net about 2.2 fF, NRR and NRT 26 fF, which now set the floating node that the step depends on.
     - ``signoff extract signoff/sense_slice.toml`` and the trim bench on the extracted slice (README, "Drawn sense slice").
   * - D5
     - The macro's time-out with extracted slices: 32 to 35 minutes of one core at tt, so a cold corner might need 45 to 55 minutes against a 60-minute time-out.
     - Minor
     - The time-out is set from a measured cold run on the extracted slice, and lumping small couplings was measured and not used.
     - The macro bench's minutes in signoff/ridge_sense.toml and the README's CI run time, from the clean-clone CI run.
   * - D6
     - Model terms and check came from a one-slice bench with stand-ins for row driver and VREF load: 37% off the core's read-1 margin at tt.
     - Serious
     - Terms and check from the core's read path.
     - Rows model_agreement and model_agreement_core.
   * - D7
     - Threshold switches kicked VREF through a 4.9 kOhm tap, and 16 extracted latches slowed SAE: core trim span 58.8 mV at sf_cold.
     - Serious
     - 440 Ohm ladder units; SAE driver 10% wider.
     - Row trim_span_core (benches/core_trim.py).
