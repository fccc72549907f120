..
   ---------------------------------------------------------------------------
   design_review.rst: AALCA's design review table
   ---------------------------------------------------------------------------

AALCA design review
===================

1. Findings
-----------

AALCA's plan was reviewed before any circuit existed (findings DR1 to DR11), read again against the
specification (R2-1), the first cut was reviewed once it had landed (RV1 to RV5), and the drawn core once it
had been extracted (RV6 to RV11). The table below holds
every finding with its failing case, its severity, the fix or the reason for none, the test or run that
covers it, and its status. "Built" means that the test or run exists and runs in ``make check``; the
figures of the rows are in the README's results table, with the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - status
   * - DR1
     - Tian's probe at the op-amp's own output pin opens the Miller loop too, so a 45 deg reset-phase loop
       reads as a pass; a wrapped phase can print 350 deg
     - serious
     - aalca_amp keeps OA and VOUT apart and the stab bench probes between them in both phases; the phase
       margin comes from continuous phase, with one 0 dB crossing and over 40 dB of loop gain at low
       frequency asserted
     - tests/test_stab_measure.py: the bench's own control section on a two-pole macromodel of 45.0 deg
       reads 45 +- 2; a case where the reset phase is the worse one
     - built
   * - DR2
     - noise divided by the midband gain reads about 1.3 times lower than the input-referred figure
     - serious
     - the judged figures integrate ngspice's input-referred density; the output over 4 is printed as
       information only
     - tests/test_noise_measure.py: a known 10 kOhm resistor reads sqrt(4kTRB) in both bands
     - built
   * - DR3
     - the model's seeded noise crosses the 1 mV band, so its settling time and error jump at random
     - serious
     - the model bench compares settling with the noise off; a separate seeded run exercises the noise
     - the model bench (noise_err_pct, the project's row model_noise, at most 20% at every corner);
       tests/test_model.py: a seeded run within 20% of the noise bench, twice the density reads twice
     - built
   * - DR4
     - "within 10% of its final value" passes a dead bias, and a supply ramp can start a core that has no
       start-up leg
     - serious
     - the worse of a 100 us ramp and a start held at zero current by .ic; a final current under half the
       design current scores the run's length
     - bias_startup at every corner and mode; the planted fault no_startup.patch must fail it
     - built
   * - DR5
     - the settling measurement passes an output that never made the step
     - serious
     - step size within 2%, start level at rest and an output that leaves the band, else the hold length
     - tests/test_settling.py: known exponential, worst of two in both orders, flat, 0.75 V and clipped
       steps, missing and truncated records
     - built
   * - DR6
     - an offset printed in volts passes a 3 mV limit 1000 times too easily
     - serious
     - the offset bench prints mV
     - tests/test_offset_units.py: a 10 mV source at INP reads 10.0 +- 0.2 mV more
     - built
   * - DR7
     - MODE changed while RST is low shifts VOUT until the next reset; changed during reset, VPB needs time
       to settle
     - moderate
     - MODE changes only while RST is high. The mode bench measured the shift of a change with RST low at
       35 to 51 mV on the first cut, three times the review's estimate, so the rule is binding
     - the mode bench and the stretch row mode_change_reset (at most 1 us) at every corner, both directions
     - built
   * - DR8
     - the phase-margin plan left out the mirror's pole and zero, the switch divider and p3
     - serious
     - every lag counted; phase margin run in both phases and both modes
     - phase_margin at every corner, both modes; pm_amp_deg and pm_rst_deg printed
     - built
   * - DR9
     - the reset PMOS is off at 1.0 V, so the NMOS alone sets Ron, and widening it raises the pedestal
     - moderate
     - NMOS sized for Ron <= 1.5 kOhm at every corner (worst at ss_hot, not ss_cold), half-size dummy
     - the pedestal bench at reltol 1e-5 and the row reset_pedestal (at most 15 mV) at every corner, both
       modes; the reset phase of stab at every corner
     - built
   * - DR10
     - the supply-rejection bench with RST low has no DC path at INN
     - moderate
     - 100 GOhm, noiseless, across Cf
     - the psrr bench prints vout_dc_v beside psrr_db
     - built
   * - DR11
     - the kit's hv PMOS flicker is not lower than its NMOS flicker
     - minor
     - the pair's area sized for 1/f; the noise bench lists its largest contributors
     - noise bench contributors
     - built
   * - R2-1
     - the model's settling error has no sign, so a model that is too fast passes
     - serious
     - settle_err_pct = 100 abs(t_model - t_xtor) / t_xtor
     - the model bench with a too-fast and a too-slow test case, both above 15
     - built: tests/test_model.py, the fitted model's gm1, p2, I5 and I7 scaled by 2 and by 0.5
   * - RV1
     - no leaf carries a wire load, the pair's NWell or the MIM bottom plates; 10 to 80 fF a net took the
       worst reset-phase margin from 64.7 to 62.9 deg
     - serious
     - commented wire-load capacitors in every leaf, from route length at 0.15 fF/um, the pair's NWell and
       the MIM bottom plates; a drawn cell drops its own once its extraction is simulated. Since step 3 the
       drawn leaves are simulated from their extraction, to which ``make pex`` adds the NWell junctions that
       Magic leaves out, and the routes between the leaves are estimated where they are joined
     - every row rerun with them (``make check``, ``make sweep``); the well junctions by
       tests/test_well_junction.py
     - built
   * - RV2
     - bench/startup.py crashes on a late start, and a cut record prints a figure; the loop-gain and noise
       scripts take garbled tables
     - serious
     - a late start scores the run's length; a record short of the deck's stop time, and any garbled table,
       is an error
     - tests/test_startup.py, tests/test_stab_measure.py, tests/test_noise_measure.py with cases under
       tests/cases
     - built
   * - RV3
     - the reset pedestal moves by a third between reltol 1e-3 and 1e-5
     - minor
     - the pedestal comes from its own bench at reltol 1e-5 and vntol 1e-8
     - reset_pedestal at every corner, both modes
     - built
   * - RV4
     - the review is kept as prose in two files, without severity or fix
     - minor
     - this one table
     - this table
     - built
   * - RV5
     - the corner crossings were never run
     - minor
     - ``make crossings`` runs each block's shortest bench at slow and cold, fast and hot at 3.0 V, and
       the passives against the transistors, and records the result
     - the crossings record, "AALCA: each block's shortest bench at the corner crossings" (every row met;
       least phase margin 58.5 deg, ff at 85 C and 3.0 V, slow mode, in ``make crossings`` with every leaf
       drawn); "AALCA_FD: each block's shortest bench at the corner crossings" for the differential version
     - built
   * - RV6
     - in hold the reset PMOS leaks into INN (2 pA at ff, 3.6 V, 85 C), so the held output droops 4 mV/ms;
       the same device and the dummy's gate on RSTB carry most of the held output's supply sensitivity; no
       bench held longer than 6.4 us and no corner was fast and hot
     - serious
     - the gate PMOS at the kit's least width with its gate in hold on a quiet rail VQ (1.3 V above INN,
       not 2.6 V), the dummy's gate on VQ too; the fifth corner ff_hot in every configuration. The supply
       coupling was traced to the dummy, not the PMOS ("AALCA design notes", step 5). A first fix with two
       gates in series and X held at VREF was withdrawn after the review of this step (S5-1)
     - the hold bench: the project's row hold_droop (at most 1 mV/ms over a 1 ms slow-mode hold) at every
       corner, and hold_supply_mv_v (a 0.1 V supply step in hold) printed beside it
     - built
   * - RV7
     - offset_sigma's fall from the schematic to the extracted core was explained by the kit's width and
       length draw; 200 seeds show it is mostly the scatter of 30 samples
     - serious
     - the design notes and README corrected; a fixed-pattern record with 200 fixed seeds and a 95%
       interval for the offset, pedestal and gain
     - ``make fpn`` and the datasheet's fixed-pattern table, "AALCA: column fixed-pattern record"
     - built
   * - RV8
     - comp_rz reads 1.245 against its 1.25 bound at ss_cold fast, so drawing aalca_fb or adding the
       differential version's sense capacitors can flip it
     - minor
     - re-centre Mz for the load that the drawn cells give
     - comp_rz at every corner after the change
     - closed without a change: with every leaf drawn, aalca_fb's extraction puts 5.2 fF on OUT against the
       8 fF estimate, so the amplify-phase load moves by about 0.2%, and comp_rz, whose bench holds its own load,
       still reads 1.245 at ss_cold. In aalca_fd the sense capacitors raise each side's load to about
       1.65 pF, where gm6 Rz is 3.69 against 4.1 and the zero sits 10% above p2; its DM margin holds
       66.8 deg at worst (step 6 sign-off). Re-centring Mz for one version would move it off for the other
   * - RV9
     - the datasheet gives no load range over which the amplifier stays stable
     - minor
     - a load sweep of phase margin from 0.5 to 2 pF at the worst corner, with the largest load that holds
       55 deg
     - ``make loads`` and the datasheet's load table, "AALCA: phase margin against output load"
     - built
   * - RV10
     - two figures for the least phase margin at the crossings (59.8 and 58.73 deg); no gate area on RST
       and MODE for the chip's antenna check
     - minor
     - one figure from the run named; the gate area each pin drives in the datasheet's pin table
     - the crossings record and the README give one figure, from the run named; the datasheet's pin table
       gives the gate area that RST and MODE drive, computed from the leaves' netlists
     - built
   * - RV11
     - slow mode called quarter-current, though the bias core and quiet rail keep theirs; both versions said
       to draw the same current
     - minor
     - texts corrected; no circuit change
     - the README's opening and its differential section; datasheet section 1
     - built

2. Second review, case R2-1
---------------------------

The specification asks the real-number model's fast-mode settling time to agree with the extracted
transistors within 15%, either way, and the locked row has a maximum of 15 and no minimum. With the usual
signed error, 100 (t_model - t_xtor) / t_xtor, a model that settles in 200 ns against 300 ns of transistors
reads -33% and passes (the review's worked example, not a simulation). That is the likely direction of
error, since a two-pole model leaves out the mirror's pole-zero pair and the input pair's gradual limiting,
both of which lengthen the transistors' settling. The model bench prints the magnitude of the error.

3. Review of the reset switch in hold
-------------------------------------

The first fix of RV6, two transmission gates in series with their middle node X held at VREF, was read
and simulated by one reviewer who had no part in it, in scratch decks at the five corners and with slow
RST edges. Each finding below names the fix that now stands and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - status
   * - S5-1
     - every conversion drew 11 fC from VREF (10 to 12 fC over the corners) as TG1's channel charge left X
       and the hold switch refilled it; 2000 columns on one 500 Ohm reference with 100 pF to 1 nF at the pin
       failed to settle
     - serious
     - the two-gate switch is withdrawn. The single gate draws nothing from VREF, whose only load in the
       cell is the op-amp's gate, and aalca_fb keeps the architecture's ports
     - the settle, pedestal and hold benches at every corner, with VREF through 500 Ohm and 5 pF
     - built
   * - S5-2
     - a 0.1 V supply step in hold still moved the held output 13 mV/V (1.3 mV at ff_hot): the dummy's gate
       on RSTAB, which is VDD in hold, carries 8.6 of it
     - serious
     - the dummy's and the PMOS's gates are driven from the quiet rail VQ; the shift is now -4.8 to
       -6.3 mV/V, most of it the op-amp's own
     - hold_supply_mv_v, printed by the hold bench at every corner; no limit is set, since the
       specification gives the supply rejection only at 100 kHz (the stretch row psrr_100k)
     - built
   * - S5-3
     - pytest failed in a fresh clone: the datasheet test's recorded run had no ff_hot model run, and the
       datasheet still wrote "the four corners"
     - serious
     - the recorded run is taken again from the sign-off of this step, and the datasheet counts the corners
       of the configuration
     - tests/test_datasheet.py in ``make check``
     - built
   * - S5-4
     - the pedestal moved 3.4 mV between a 2 ns and a 200 ns RST edge at ff_cold
     - minor
     - four inverters sharpen RST before the gate and the dummy; the two edges now give pedestals within
       0.2 mV of each other
     - the pedestal bench's second copy, a 200 ns RST edge through 200 Ohm, in the row reset_pedestal
     - built
   * - S5-5
     - the README and the datasheet still described the first switch
     - minor
     - both describe the switch that stands
     - the README and the datasheet
     - built

4. Review of the differential plan
----------------------------------

The fully differential version's plan was reviewed before its cells existed, by one reviewer who had no
part in it, with two small ngspice checks. The plan was mended for each finding; the table names the test
or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - status
   * - FD1
     - a CMFB that senses inside Tian's probes closes the common-mode loop past them, so the in-phase run
       finds no crossing
     - serious
     - aalca_cmfb senses VOUTP and VOUTN, past the probes; stab_fd injects in phase for the CM loop and in
       antiphase for the DM loop, in both phases
     - tests/test_stab_measure.py: stab_fd's control section on a differential macromodel reads its DM and
       CM margins (45.0 and 58.8 deg); tests/test_fd_benches.py: a fixed VCMC fails both in-phase runs.
       The review's check that twice the error pair's tail raises the CM crossover by sqrt(2) to 2 is a
       listed miss (1.25 times), as is the same check with twice the pair's width (1.20 times)
     - built; two listed misses
   * - FD2
     - VCMC's pole at fT/(2K + 1) near the DM reset crossover leaves the CM loop with about 37 deg
     - serious
     - the CMFB's diode carries the controlled load's current (K = 1) and controls 30% of the load; the CM
       crossover sits 6 times or more under VCMC's pole
     - phase_margin_cm at every corner, both modes and phases (59.9 deg worst with the drawn leaves, ff_hot
       slow); stab_fd prints fc_cm_mhz; tests/test_fd_benches.py: twice the VCMC wire load at ff_hot in slow
       mode holds 55 deg
     - built
   * - FD3
     - in reset with both outputs at VDD the pair is cut off and a state at 44 uA holds
     - serious
     - a common-mode clamp, NMOS followers from VDD with their gates on SENSE, pulls N1P and N1N up when the
       sensed common mode rises; off in normal operation
     - bias_startup on startup_fd's four starts, rails at VDD and at VSS included, at every corner and mode;
       the project's row clamp_off (signoff/aalca_fd_schematic.toml, bench clamp_fd on the schematic, whose
       device names an extraction renumbers) holds the clamp's current over the settled holds under 1% of the
       half tail at every corner and mode
     - built
   * - FD4
     - with both outputs at one rail every offset sample reads about 0 mV and the sigma passes
     - minor
     - offset_fd prints 1000 mV where either output lies more than 50 mV from VCM or the operating point
       fell back to a transient one
     - tests/test_fd_benches.py: VCMC forced to 0 V prints 1000 mV, a 10 mV source at INP reads 10.0 mV,
       and log cases for a transient operating point, a latched and a one-sided output
     - built

5. Review of the drawn versions
-------------------------------

Once every leaf was drawn, the final reset switch (one gate with its quiet rail) and the drawn differential
version were read and simulated by one reviewer who had no part in them, in scratch decks at the five
corners, the crossings and on mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - status
   * - S9-1
     - stab_fd's amplify-phase copy at ff, 3.0 V, 85 C fell back to a transient operating point with its
       tail in triode, and loopgain.py printed 59.61 deg from that state; the crossings record took it as met
     - serious
     - every post step that reads an operating point refuses the fallback (bench/operating_point.py); the
       quiet rails' nodesets moved to values that hold at every corner and crossing; the crossings rerun
     - both configurations' posts; tests/test_fd_benches.py; the crossings records of the differential
       version
     - built
   * - S9-2
     - with mismatch the output common mode in reset lies up to 25.35 mV from VCM (5 of 30 seeds at tt), out
       of the start-up row's 20 mV band, which only the nominal sample is held to
     - serious
     - the project's row cm_reset_mismatch holds every sample to the band; it is unmet. One attempt, a
       larger VFIX leg, cut the spread by a fifth ("cm_reset_mismatch, attempt 1: a larger VFIX leg"); the
       common-mode loop's static gain is the next change
     - cm_reset_mismatch (30 samples at tt)
     - open: on the open list
   * - S9-3
     - a slow RST edge (200 ns) drives each column's first inverter through its middle: 283 to 454 uA peak,
       5.9 to 9.2 pC per edge per column
     - minor
     - none to the circuit in this step; the datasheet's pin table gives the RST edge of the benches (2 ns)
       and the charge a 200 ns edge draws
     - the datasheet's pin table
     - built
   * - S9-4
     - stale figures: VQ's dip after RST falls (85 to 100 mV, not 50), the CM margin (59.9 deg with the drawn
       leaves), FD3's clamp figure now from clamp_fd; no time from RST to VIN's edge stated
     - minor
     - the texts corrected; the datasheet states that VIN's edge comes at least 300 ns after RST falls, as in
       every bench, since VQ needs 315 to 370 ns to return within 1 mV
     - aalca_fb's schematic text, this table, the datasheet
     - built
