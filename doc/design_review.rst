AALCA: cases from the second review of the plan
================================================

The second review read the plan and the specification; nothing was simulated for it. Each case below held
for the plan as it stood, and is entered here in the project's words with what the project did about it.
The first review's findings (DR1 to DR11) and their tests are in the project's review table.

Case 1: the model's settling error has no sign
----------------------------------------------

The specification asks the real-number model's fast-mode settling time to agree with the extracted
transistors within 15%, either way. The plan only says that the model bench prints the error in percent,
and the locked row has a maximum of 15 and no minimum. With the usual signed error,
100 (t_model - t_xtor) / t_xtor, a model that settles in 200 ns against 300 ns of transistors reads -33%
and passes (the review's worked example, not a simulation). That is the likely direction of error, since the two-pole model leaves out the mirror's
pole-zero pair and the input pair's gradual limiting, both of which lengthen the transistors' settling.

Rule for the model bench (not built yet, step 3): ``settle_err_pct = 100 |t_model_ns - t_xtor_ns| / t_xtor_ns``,
so that both directions count against the 15% limit. The model bench's tests get one case with the model
too fast and one with it too slow, and both must read above 15.

Status: not built yet. The case stands on the open list (signoff/pending, key ``model``) until the model
bench exists with those two tests.
