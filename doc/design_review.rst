Titlo: cases of the second review of the plan
=============================================

The second review was a reading of the plan and the specification; the cases that held, in this
project's words, with what was run. Each is also named in the project's pending list where work
remains.

1. The varactor ladder needs gate biases below vss
   Held. The large-signal C midpoint of one inversion-mode segment lies at vtune = vb + 0.89 V at
   tt and vb + 1.01 V at ss_cold (block bench var_cv, hand runs); with every bias at or above vss
   the summed C-V is not monotonic over 0.42 to 1.38 V. Fixed by biasing the same cell into
   accumulation (gates above the well): ratio 1.36 to 1.59 in the block bench at the three corners.
   The figure of record is the trim bench's kvco_ratio.

2. No after-trim row is run on the extracted core
   Held for the plan, and true of this project now: nothing is drawn yet, every row is judged on
   the schematic with estimated wire loads. Listed (layout_core): the assembled core with its tank
   wiring is to be drawn and extracted, and the top, trim, biastrim, startup and model benches run
   on it.

3. Band trim moves the amplitude more than budgeted
   Held for the plan (the bias was trimmed at band 8 only). The trim bench now trims the bias again
   at the chosen band and repeats the band trim when the bias code changes. Amplitude with mismatch
   at the final codes is not checked yet (the locked mismatch row stays at band 8): listed.

4. The serial frame is undefined
   Held: the plan gives no field order, bit order, clock edge or latch rule. The control register
   is not built; its frame (eight bits, en then band then bias, MSB first, sdi sampled on the
   rising sclk edge, all outputs updated together on the rising sle edge and held while shifting)
   is written into its pending entry, to be built with it.
