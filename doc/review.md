# AALCA review table

The findings of the design review of the plan (DR1 to DR11, in the design review's table) and of the second
review (its cases are in "AALCA: cases from the second review of the plan"), each with the test or
run in this project that answers it, and its status. "Built" means the test or run exists and runs in
`make check`; its figures are in the README's results table, with the run that made them.

| id | finding, in short | test or run here | status |
|---|---|---|---|
| DR1 | Tian's probe at the op-amp's own OUT pin opens the Miller loop too; wrapped phase can read as margin | aalca_amp keeps OA and VOUT apart and the stab bench probes between them, in both phases; bench/loopgain.py measures PM from continuous phase and asserts one 0 dB crossing and > 40 dB loop gain at low frequency; tests/test_stab_measure.py runs the bench's own control section on a two-pole macromodel (tests/cases/stab_two_pole.sp) of 45.0 deg and must read 45 +- 2 | built |
| DR2 | noise divided by the midband gain reads ~1.3x low | the noise bench integrates ngspice's input-referred density (source vsrc) over 1k-10M and 1k-2.5M; output / 4 is printed as information only; tests/test_noise_measure.py runs a copy of the bench (its control section and bench/noise_sum.py) on a known 10 kOhm resistor and must read sqrt(4kTRB) in both bands | built |
| DR3 | the model's seeded noise crosses the 1 mV band and makes settle_err random | model bench with its noise off; a separate seeded noise run | not built yet (step 3, the model) |
| DR4 | "within 10% of final" passes a dead bias; a ramp can kick a core with no start-up leg | the startup bench takes the worse of a 100 us ramp and a zero-current .ic start, and prints the run's length when the current never reaches half the design current (bench/startup.py); run at every corner and both modes by the bias_startup row | built; the planted start-up fault is tests/faults/no_startup.patch, a fault entry of the sign-off configuration that must fail bias_startup |
| DR5 | settling.py passes an output that never made the step | bench/settling.py checks the step size (1.0 V +- 2%), the start level and that the output leaves the band, else prints the hold length; tests/test_settling.py: exponential with known answer, worst-of in both orders, missing and truncated files (must fail), flat, 0.75 V and clipped steps (print the hold) | built |
| DR6 | vos in volts passes 1000x too easily | the offset bench prints vos_mv in mV; tests/test_offset_units.py inserts a 10 mV source at INP in a copy of the bench and must read 10.0 +- 0.2 mV more | built |
| DR7 | MODE changed while RST is low shifts VOUT until the next reset; VPB needs time after a change | rule: MODE changes only while RST is high; mode bench (reset time needed after a change, shift of a mid-conversion change), a project stretch row, figure in the datasheet | not built yet (step 2): on the open list |
| DR8 | the PM plan ignored the mirror's pole-zero, the switch divider and p3 | stab at every corner, both modes, both phases (the phase_margin row), pm_amp_deg and pm_rst_deg printed | built |
| DR9 | the TG's PMOS is off at 1.0 V; Ron and pedestal | NMOS sized for Ron <= 1.5 kOhm at every corner (the worst is ss_hot, not ss_cold as planned: design notes), half-size dummy on INN; the pedestal bench prints it at reltol 1e-5 and vntol 1e-8 (at reltol 1e-3 it read up to a third low), and the project row reset_pedestal holds its magnitude to 15 mV at every corner in both modes (run at tt and ff_cold in both modes so far, by `signoff sim` of the pedestal bench on 2026-12-25: worst -3.55 mV, ff_cold slow); stab's reset phase at every corner, ss_cold included | built |
| DR10 | PSRR bench with RST low has no DC path at INN | 100 GOhm (noiseless) across Cf in psrr; it prints vout_dc_v beside psrr_db | built |
| DR11 | the kit's hv PMOS flicker is not low | pair area sized for 1/f; the noise bench lists its top contributors (bench/noise_sum.py) | built |
| R2-1 | the model's settling error has no sign, so a too-fast model passes | rule: settle_err_pct = 100 abs(t_model - t_xtor) / t_xtor, with a too-fast and a too-slow test case | not built yet (step 3): on the open list |
