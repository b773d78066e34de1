# Relock after a preset start kept the preset offset

After a start in PHASE from preset codes, a loss of lock with auto-relock ran BAND to TRIM and
then preset R with the PRESET_PHASE offset again, because the flag of a preset start was set
only at the start and never cleared. With an offset of 4 steps the relocked loop sat on TDC
codes 7, 0 and 1, at the counting edge, instead of codes 3 and 4.

Fix: the sequencer clears the flag whenever it enters BAND. The logic bench's case "relock
after a preset start" (offset 4) failed before the fix and passes after it.
