# AALCA design notes

Each design failure met while building AALCA: what failed, its cause, and the fix. Newest last. Figures
name the run that showed them; "hand run" means a scratch ngspice deck at the named corner, outside the
project, made while sizing a block.

## Step 1: the first cut

### The reset switch's Ron is worst hot, not cold (aalca_fb)
- Failed: with the reset NMOS at W = 2 um, Ron was 1.05 kOhm at ss_cold but 1.65 kOhm at ss_hot (hand run,
  RST = VDD, INN = OUT = 1.0 V, .op), over the 1.5 kOhm that design review DR9 asks.
- Cause: at 1.0 V the NMOS conducts alone (DR9), and its mobility loss at 85 C outweighs the higher
  threshold at -20 C; the plan named ss_cold as the corner to size for.
- Fix: W = 2.5 um (half-size dummy 1.25 um): Ron 0.81 / 1.31 / 0.83 / 0.55 kOhm at tt / ss_hot / ss_cold /
  ff_cold, pedestal -1.9 / -1.1 / -1.2 / -3.3 mV against an op-amp stand-in (hand runs).

### The output answers the next input edge before its midpoint (bench/settling.py)
- Failed: with each hold running to the next edge's midpoint, as first planned, every edge of a record
  written by ngspice scored its whole hold (a one-pole stand-in had moved 47 mV by that midpoint; the real
  op-amp moved about 6 mV, hand run at tt): the last exit from the 1 mV band was the next edge itself.
- Cause: a 10 ns input edge through a fast loop moves the output during the edge's first half.
- Fix: settling.py reads the output, and takes the final value, only up to where the input leaves its level
  for the next edge; holds (the invalid-edge figure, truncation) still run midpoint to midpoint.
  tests/test_settling.py covers it with a record written by ngspice's wrdata.

### A supply step starts the bias core by itself (aalca_bias)
- Failed: the held start of the startup bench (VDD at vdd, core at zero current by .ic, uic) started the
  core within 20 ns with the start-up leg removed (hand runs, every corner), so that start could not show a
  missing start-up leg (design review DR4).
- Cause: with uic the supply steps at t = 0, and the PMOS mirror's gate node VPG, held to VSS by nothing
  but its gate capacitance, follows VDD late: the mirror conducts for a moment and kicks the core.
- Fix: CP, 0.49 pF cap_cmim from VPG to VDD, holds the PMOS gates to their source through a supply step
  (it also steadies the mirror against supply ripple). Without the start-up leg the held core then stays
  at pA to nA for 300 us at every corner and mode (hand runs); with it, it starts in 0.2 to 1.9 us.

### The compensation capacitor: 1.2 pF, not the planned 1.3 pF (aalca_comp)
- Failed: Cc = 1.3 pF gained about 1 deg of phase margin but cost 18 ns of fast settling at ss_hot
  (hand runs with ideal switch and capacitors).
- Cause: the pair's gm1 (275 uS at 72u/1u, thick-oxide gm/ID ~ 7/V) is below the plan's 290 uS, so GBW
  already sits under the plan's 35 MHz.
- Fix: Cc = 1.2 pF (28.2 um square), pair widened from ~48 to 72 um; Rz held at (1/gm6)(1 + CL/Cc) by the
  replica (gm6 Rz 2.08 to 2.21 over corners and modes, hand runs).

### The settle deck ran its transient twice (bench/settle.sp)
- Failed: the pedestal measure printed a value, then "failed" (signoff sim settle at tt, first run).
- Cause: a deck with a .tran line and `run` in its .control block runs the transient twice in batch mode
  (the control's run, then the batch's own), and the second evaluation of a `.meas ... param=` fails.
- Fix: the transient is a `tran` command in the control block (its times passed by .csparam), and the
  block ends with `quit`; the startup deck likewise.

### The open-loop gain deck found no operating point (bench/olgain.sp)
- Failed: "no data saved for A.C. analysis", "can't parse 'vm'" (signoff sim olgain, every corner).
- Cause: ngspice's .meas does not take vm()/vdb() in an AC find; the failed parse left the run without its
  operating point.
- Fix: the measures moved into the control block on mag(v(out)); the DC feedback is a 1 TH inductor, as
  the architecture's bench table says, not a 1 TOhm resistor that ngspice's gmin (1e-12 S) would fight.

### The slow-mode noise band ended at 2.24 MHz, then read nan (bench/noise.sp)
- Failed: first, the noise bench's measurement test (a known 10 kOhm resistor, design review DR2) read
  19.26 uV over "1 kHz to 2.5 MHz" where sqrt(4kTRB) is 20.35 uV (tests/test_noise_measure.py, first run).
  A `lin 1000` sweep that ends on 2.5 MHz mended that, but then vn_in_slow_uv read nan at ff_cold in slow
  mode (`signoff run`, the first whole run).
- Cause: a `dec 20` sweep from 1 kHz stops at its last grid point below 2.5 MHz (10^6.35 Hz), and ngspice
  integrates only over its points. The nan came from ngspice's own total: the kit's PSP model gives the
  open reset PMOS (source and drain both at 1.0 V, well at VDD) an `idid` and `rbulk` noise that its
  power-law integration turns into nan on that grid, although the summed density is positive everywhere.
- Fix: one `dec 50` sweep from 1 kHz to 10 MHz; bench/noise_sum.py integrates the summed input-referred
  density itself, each interval as a power law (as ngspice does; exact for 1/f and white noise), cutting
  the 2.5 MHz edge inside its interval. The resistor test reads sqrt(4kTRB) in both bands.

## Step 2: measurement code

The figures of the first three notes come from hand runs of the step 1 post steps on the test tables that
this step added (tests/cases/startup, loopgain and noise_sum).

### A bias that starts late crashed the start-up measurement (bench/startup.py)
- Failed: a table whose held start begins at 230 us of the 250 us run stopped startup.py with an
  IndexError after it had printed t_ramp_us, so the bench printed no t_start_us, and a crash catches no
  fault (late_start.dat; the second review of the first cut found the same crash, RV2).
- Cause: the last 10% of that run averages 124 uA, over half the 210 uA design current, so the start was
  timed. Its last sample was still outside the 10% band, and the script read the sample after it.
- Fix: a current still outside its band at the end of the run scores the run's length, with a message
  line that says why.

### A cut start-up record was timed (bench/startup.py)
- Failed: the known-ramp table cut at 120 us printed t_start_us = 90.00 and exited 0
  (truncated_120us.dat). The second review saw 90.1 us from a record cut the same way.
- Cause: the script did not know the deck's stop time, and a cut record still has a last 10% to average.
- Fix: the bench's post line passes the deck's stop time (--stop 250e-6), and a record that ends more than
  one output step (its largest time step) away from it is an error. A test checks that the post line and
  the deck's .param tstop agree.

### Garbled tables were read as numbers (bench/loopgain.py, noise_sum.py, startup.py)
- Failed: loopgain.py read a nan in stab_rst.dat as pm_rst_deg = nan, took the amplify phase as the worse
  one and printed pm_deg = 68.92, a pass. An inf, a missing header line or swapped column names went
  unnoticed in all three scripts. noise_sum.py read an output density cut to "4.0000000000" on the last
  line as 4 V/sqrt(Hz), printed vn_out_div4_uv = 176589647 and exited 0, and it stopped on a garbled or
  missing noise_parts.txt only after it had printed its figures. startup.py gave 150 us in place of 90 us
  for a table with one inf, and read a last line cut to "2.0000100000" as 2 A.
- Cause: Python's float() takes nan, inf and a number cut short, the header line was skipped unread, and
  nothing checked that the last line ends.
- Fix: every post step, settling.py included, reads its tables through one strict reader (bench/wrdata.py).
  The header must hold exactly the deck's vector names, every field must have wrdata's "% .Ne" form, the
  last line must end with a line end, and every value must be finite. Each script reads all its inputs
  before it prints a figure.
