Cases from the second review of the plan
========================================

Each case below held for the plan when the plan was read against the specification; none of the parts
it concerns is built yet, so nothing was simulated. Each stands on signoff/pending under a brief:case: row
whose reason carries the rule the part must keep.

1. Latch release model (brief:case:latch-release-model). The planned statetable sets 10 or 01 on the first
   of R and S to fall from R=S=1, so a gate-level model reads 0 or 2 where the extracted latch, released
   within its skew window, holds 1. Rule: the trsd_1 Verilog and Liberty keep 11 when both fall within the
   measured window, in either order; a test releases both orders inside and outside the window.

2. trsr_1 rows (brief:case:trsr_1-rows). Every truth, hold, open-loop and skew row names trsd_1, so a
   trsr_1 with two stable states could pass. Rule: trsr_1 enters [library] together with project [[spec]]
   and [[bench]] rows that hold it to trsd_1's limits at both corners; the locked file is unchanged.

3. Minimum pulse width (brief:case:min-pulse-width). The planned tables give OpenSTA no bound on R or S
   pulse width, so a short write that fails in the circuit passes timing. Rule: char measures the shortest
   R, S and joint R=S=1 pulses that complete every state change at each corner and writes the worst as
   min_pulse_width on R and S; OpenSTA checks it in the block.
