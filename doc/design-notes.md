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

## Step 2: speed at the same current

The figures below come from hand runs: a scratch harness outside the project ran the project's own decks
on copies of the leaves with the sizes named, the wire-load estimates in and the kit's models at the named
corner. Phase margin is the worse of the amplify and reset phases. The first cut, with the wire loads in,
read 214.4 ns and 201.9 uA at tt (43.3 pC) and 66.4 deg at ss_hot slow.

### Halving Cc alone lost the reset phase (aalca_comp)
- Failed: Cc 0.6 pF (20u square), Mz resized to keep Rz = (1/gm6)(1 + CL/Cc), settled in 135.2 ns at tt
  but left 60.5 deg at tt slow and 62.5 deg at tt fast; 0.43 pF (17u) reached 114.1 ns with 54.9 deg.
- Cause: with the feedback factor near 1 the reset loop now crosses at 45 to 60 MHz, where the NMOS
  mirror's pole-zero pair (8u/3u, 24 um2 of gate each) and p3 = 1/(Rz C1) cost most. Rz grows as Cc
  shrinks, and M6's 38 um2 of gate (48u/0.8u) sat on N1.
- Fix: M6 at 30u/0.5u (2.6x less gate on N1, +7 deg) and a smaller mirror, 5.3u/2u (+5 deg). M6's
  0.5 um length still leaves 79.9 dB of open-loop gain at ss_hot against the specification's 66 dB.

### The small mirror and a short pair broke the offset target (aalca_ota)
- Failed: mirror 5.3u/2u and pair 50u/0.7u with Cc 0.43 pF held 67.7 deg everywhere and settled in
  118.8 ns at tt, but offset sigma read 2.22 mV over the 30 fixed-seed samples against the 2 mV target.
- Cause: the threshold terms alone give 1.66 mV (offset sensitivity of each device from a hand run times
  the kit's delvto sigma), and the pair at L = 0.7 um measured a third more than its delvto share (the
  pair alone, the other devices matched: 1.34 mV at 70u/0.7u, 1.04 mV at 72u/1u), the kit's 3 nm dL term.
- Fix: pair 60u/1u and mirror 6u/3u (18 um2), 1.62 mV over the same 30 samples, and Cc back up to
  0.52 pF (18.5u) for the 3 deg that the larger devices cost.

### The second stage's current bought no settling (aalca_ota)
- Failed: at Cc 0.34 pF (15u), 120, 100 and 85 uA in M6 settled alike (106.4 to 106.6 ns at tt).
- Cause: the settling is set by the amplify-phase loop (feedback factor 0.18) behind the 5 kOhm x Cin =
  10 ns source pole, and the output slews little; the zero tracks 1/gm6, so p2 is cancelled at any current.
- Fix: the gain goes to current as well as to speed. M6 and M7 run at 70 uA (M7 70u, ng 10), the replica
  at 70/12 uA (M8 5.83u, M11 one 2.5u finger of M6), so the cell draws 147.5 uA at tt against 201.9 uA.
  Speed beyond about 110 ns would cost phase margin steeply, because the source pole alone needs about
  75 ns to reach 0.1%.

### The hot crossings had least phase margin (aalca_comp)
- Failed: at the corner crossings, ff and ss transistors at 85 C and 3.0 V with bcs passives left 58.9 and
  59.6 deg in slow mode, under the 60 deg kept for extraction, with Mz sized for CL = 1.4 pF (hand runs).
- Cause: CL = 1.4 pF, the plan's amplify-phase load, leaves out what the wire loads and the drains of M6
  and M7 add at OUT, so the zero sat above p2.
- Fix: Mz 5.6u for CL = 1.5 pF (gm6 Rz 3.9 at tt fast): +1 deg everywhere, 59.8 and 60.5 deg at those
  crossings (`make crossings` on 2026-12-25), no settling cost. Both crossings still meet the
  specification's 55 deg.

The sizes that landed read, in the CI run of 2026-12-25 (`bash .ci/run` on a clean clone): 133.2 ns and
147.5 uA at tt (19.7 pC), phase margin 64.1 deg at worst (ff_cold fast, reset phase), 68.6 uV of noise at
ss_hot and 1.62 mV offset sigma.

## Step 3: the drawn op-amp core (aalca_ota)

### Two ports were off their metal (layout/aalca_ota.tcl)
- Failed: LVS found VDD and VPB unconnected (the VDD well, M5 and M7 on a net of their own), and DRC
  reported Pin.f_M4 at both labels (`signoff run signoff/aalca_ota.toml --only drc,lvs`, first draw).
- Cause: each label box was centred on its spine's lowest via3 and reached past the spine's end; Magic
  adjusted the label ("Adjusting size of label" in its log) and wrote VDD's text at y = 39.985 um, below
  the spine's end at 40.02 um, so the label joined no metal.
- Fix: every label lies on bare metal4 halfway between its spine's two lowest vias.

### A tap ring drawn as contact alone (layout/aalca_ota.tcl)
- Failed: 450 Cnt.c errors (active enclosure of contact, 0.07 um) along the three tap rings, same run.
- Cause: Magic's contact types write their cuts up to the contact region's own edge; the enclosure has to
  be drawn as diffusion around it.
- Fix: each ring is 0.5 um of tap diffusion and metal1 with a 0.16 um contact strip down its middle.

### The short gates' metal2 pads are under the minimum area (layout/aalca_ota.tcl)
- Failed: 12 M2.d errors (metal2 area, 0.144 um2), one at each M6 finger's unused gate pad, same run.
- Cause: the kit's generator draws 0.28 x 0.29 um metal2 gate pads for L = 0.5 um, 0.081 um2.
- Fix: the unused pad of a finger shorter than 0.72 um is lengthened by 0.3 um; the used one carries its
  stub to the gate track.

### One-finger devices doubled the drain junctions (layout/aalca_ota.tcl)
- Failed: with all three drawn cells extracted, their NWell junctions and the route estimates in, the phase
  margin read 60.27 deg at ff_cold fast (`signoff sim signoff/aalca.toml stab --corner ff_cold --at fast=1`,
  against 64.1 deg on the schematic) and 55.69 deg at the crossing ff_hot_low slow
  (`signoff sim bench/crossings.toml stab --corner ff_hot_low --at fast=0`), 0.69 deg above the 55 deg
  limit. Both runs were on the one-finger drawing of commit 10d2f1e.
- Cause: each finger was its own generator instance with its own drain and source diffusion, so every 5u/1u
  pair finger's drain carried ad = 1.7 um2 and pd = 10.68 um, about twice what a shared diffusion gives.
  The drain junctions on N1 and NMIR summed to 22.44 um2 and 141.5 um each, on OUT to 34.0 um2 and
  215.0 um (`make pex`, build/extracted/aalca_ota.spice).
- Fix: M6 (12 fingers), M7 (10) and M5 (5) are each one generator device, sources on the outer strips
  and drains on the inner shared ones; the input pair is six two-finger units of M1 and six of M2, each
  with its drain between its fingers, in a two-row common centroid (D A B B A A B D over D B A A B B A D),
  with the dummies and TAIL ring as before. The mirror stays one-finger (D A B B A D).

The table below compares the two drawings: commit 10d2f1e and the redraw of commit 33b932e. The junction
rows sum the source and drain areas and perimeters on each net in build/extracted/aalca_ota.spice from
`make pex` (dummies left out); the capacitance rows sum its C lines and those of aalca_ota.wells.spice,
which `signoff run signoff/aalca_ota.toml` reports as aalca_ota.wiring_fF. The phase margins are those of
the two stab runs named above.

| Figure                                       |    One-finger | Shared diffusions |
|----------------------------------------------|--------------:|------------------:|
| N1 junction area, perimeter (um2, um)        |  22.44, 141.5 |       13.44, 77.9 |
| NMIR junction area, perimeter (um2, um)      |  22.44, 141.5 |       13.44, 77.9 |
| OUT junction area, perimeter (um2, um)       |  34.00, 215.0 |      19.00, 108.4 |
| M1, M2 drain per finger, ad and pd           |  1.7p, 10.68u |      0.95p, 5.38u |
| M6 drain per finger, ad and pd               |  0.85p, 5.68u |     0.475p, 2.88u |
| M7 drain per finger, ad and pd               | 2.38p, 14.68u |      1.33p, 7.38u |
| C lines of aalca_ota.spice (fF)              |         203.7 |             150.8 |
| C lines of aalca_ota.wells.spice (fF)        |         373.7 |             293.7 |
| aalca_ota.area_um2                           |        2572.6 |            2572.6 |
| Phase margin, ff_cold fast (deg)             |         60.27 |             63.66 |
| Phase margin, crossing ff_hot_low slow (deg) |         55.69 |             58.73 |

- The wiring capacitance per net fell on N1 from 45.3 to 30.2 fF, on NMIR from 43.8 to 29.6 fF and on OUT
  from 36.7 to 21.4 fF, because the narrower rows shorten the metal3 tracks. The NWell areas shrank from
  457.6 to 402.6 um2 (TAIL) and from 661.1 to 478.5 um2 (VDD).
- `signoff run signoff/aalca_ota.toml -j 2` passed (DRC, LVS, the open-loop gain row at its four corners,
  and the planted pair fault caught by LVS); `make layout rules pex` is clean. The area stays 2572.6 um2,
  because the spine columns, not the rows, set the cell's width.
- `signoff sim signoff/aalca.toml settle --corner ss_hot --at fast=1` read t_settle_ns = 162.1 ns, and
  163.6 ns at worst over its mismatch samples (limit 400 ns).

## Step 3: extraction and the project's layout scripts

### The extraction had no NWell junction (layout/well_junction.py)
- Failed: Magic's C-only netlist of aalca_ota held 93 fF between TAIL and the nets drawn over the pair's
  well, and nothing of the well's 458 um2 junction to the substrate, which the schematic's estimate had
  carried (`signoff extract signoff/aalca_ota.toml aalca_ota`). With 75 fF put back on TAIL by hand, the
  phase margin at ff_cold fast fell from 61.15 to 60.28 deg and settling at ss_hot fast stayed at
  161.2 ns (`signoff sim` of stab and settle at those corners, the three drawn leaves extracted, the
  op-amp in its first, one-finger drawing).
- Cause: the kit's Magic extraction rules give the NWell no capacitance to the substrate.
- Fix: `make pex` adds each well's junction to Magic's netlist, 0.0701 fF/um2 and 0.471 fF/um of edge (the
  kit's NWell-to-substrate diode at zero bias, its largest value), on the well's net as the taps and metal
  reach a label. The configurations sign off that netlist (signoff's `extracted` key).

### A second draw wrote an empty layout (Makefile)
- Failed: `make build/layout/aalca_comp.gds` run twice wrote a GDS with empty device cells, and LVS of the
  second one found no devices.
- Cause: Magic's `load` read the .mag that the first run saved, whose generated subcells were never saved.
- Fix: each draw deletes the cell's .mag first, in the layout scripts and in the Makefile's recipe.

### Two wide lines side by side read clean (layout/ihp_rules.py)
- Failed: the test case of two 6 um TopMetal2 lines 4 um apart over 60 um reported no violation of the
  5 um rule (`python3 -m pytest tests/test_ihp_rules.py`).
- Cause: the spacing check ran between each metal and its own wide part with shielding on, so a wide line's
  twin edge in the wide set hid the other line.
- Fix: the check runs unshielded; a Metal1 case of two wide lines was added beside it.

### The start-up fault broke the extraction instead of the start-up (tests/faults/no_startup.patch)
- Failed: with aalca_bias drawn, the planted start-up fault read "not an extraction of this cell" in every
  run of the startup bench (12 NMOS and 7 PMOS in the layout against 10 and 3 in the schematic), so nothing
  went from pass to fail (`bash .ci/run` on a clean clone of commit 4fc390c).
- Cause: the patch still removed the start-up leg from the schematic alone, while the bench now simulates
  the bias from its layout.
- Fix: the patch removes the leg from the layout script too, and its build draws and extracts the copy
  (`make netlist layout pex`). On a patched copy, LVS of aalca_bias matched and the startup bench read
  250 us, the run's length, for both starts at tt fast (`signoff sim signoff/aalca.toml startup`).


### What the extraction cost, per corner
The three drawn leaves replaced their wire-load estimates with their extraction (Magic's C-only netlist
with the NWell junctions added); the routes between the leaves, which no cell draws, are now estimates of
their own in design/aalca.spice (N1 5 fF, OA 8 fF, INN 8 fF, VPB 30 fF at 0.15 fF/um). The table compares
the schematic figures of step 2 ("AALCA: every bench at every corner in both modes", `make sweep`, wire
loads in) with the extracted core in the CI run of commit 1292516 (`bash .ci/run` on a clean clone).
Phase margin is the worse of the amplify and reset phases; the reset phase is the worse one everywhere.

| corner  | settle fast (ns)   | settle slow (ns)   | phase margin fast (deg) | phase margin slow (deg) |
|---------|-------------------:|-------------------:|------------------------:|------------------------:|
| tt      | 133.2 -> 135.1     | 324.7 -> 329.6     | 68.58 -> 67.87          | 65.87 -> 64.73          |
| ss_hot  | 160.1 -> 162.1     | 383.7 -> 387.6     | 71.65 -> 70.76          | 65.03 -> 63.87          |
| ss_cold | 153.3 -> 155.3     | 429.2 -> 435.5     | 74.70 -> 73.88          | 70.57 -> 69.35          |
| ff_cold | 110.1 -> 111.7     | 262.2 -> 267.4     | 64.11 -> 63.66          | 64.93 -> 63.93          |

The extraction costs 1.6 to 2.0 ns of fast settling, 3.9 to 6.2 ns of slow settling, 0.4 to 0.9 deg in fast
mode and 1.0 to 1.2 deg in slow mode. The figure of merit moved from 19.7 to 19.4 pC (135.1 ns x 143.3 uA),
because idd_fast fell from 147.5 to 143.3 uA at tt: the drawn rppd is four 14.75 um segments in series,
and their heads add resistance that the schematic's single 59 um resistor does not have (15.44 against
15.23 kOhm at tt in a hand run of the kit's rppd, +1.4%, and the constant-gm current goes as 1/R^2). At the corner
crossings the least phase margin is now 58.73 deg (ff, 3.0 V, 85 C, slow mode; `make crossings` on
2026-12-25), against 59.8 deg on the schematic.

### The offset sigma fell on the extracted core (aalca_ota)
- Seen: offset_sigma read 0.95 mV over the 30 fixed-seed samples on the extracted core, against 1.62 mV on
  the schematic in step 2 (CI run of commit 1292516). Nothing failed, but the lower figure needs a reason.
- Cause: the kit draws each device's width and length with a fixed sigma (the agauss on w and l in its
  mismatch models), apart from the Pelgrom-scaled threshold and mobility terms. The schematic's M1 and M2 are
  one 12-finger instance each and take one such draw; the extraction holds them as 24 one-finger devices,
  whose independent draws average down.
- Fix: none needed. The drawn figure is the one signed off, and the schematic's stays in the step 2
  records; the physical width and length variation of a wide device averages over its width as the
  extraction's does.
- Correction (design review RV7): that mechanism explains little of the drop. With 200 fixed seeds the
  schematic read 1.39 mV and the extracted core 1.31 mV (95% interval 1.19 to 1.45 mV), and the kit's
  Pelgrom terms alone give 1.25 mV by hand. Seeds 1 to 30 happen to be the lowest of six 30-seed blocks
  on the extracted core, so most of the drop is the scatter of 30 samples, whose sigma is uncertain by
  about 13%. The row's 30 samples stay as the specification fixes them.

## Step 4: the real-number model

model/aalca.sv steps the amplifier's equations at 10 ps: the input pair's current I5 tanh(gm1 vd / I5) into
the Miller integrator Cc, whose leak sets A0, the second pole p2 and zero z after it, a rising-slew limit
I7 / (CL + Cc + the feedback network's share), the charge on INN through Cin, Cf and Cp, the 5 kOhm
source and Cw at VIN, and the reset switch's Ron. The model bench (bench/model.py) fits it at each corner
from block runs on the extracted core: the open-loop response of the olgain circuit (A0, GBW, and p2 and z
by a Sanathanan-Koerner fit up to twice the unity-gain frequency, in both modes), the device currents of
that circuit's operating point (I5 and I7), the capacitors and Ron at 1 MHz (bench/model_caps.sp), the
offset bench's nominal sample and the noise bench's band-average density. None of these runs is a settling
run. Its fast-mode agreement, from `signoff sim signoff/aalca.toml model --corner C --at fast=1` on
2026-12-25:

| corner  | t_xtor (ns) | t_model (ns) | settle_err (%) | noise, transistors (uV) | noise, model (uV) |
|---------|------------:|-------------:|---------------:|------------------------:|------------------:|
| tt      | 135.08      | 136.16       | 0.80           | 57.36                   | 55.34             |
| ss_hot  | 162.10      | 163.56       | 0.90           | 67.69                   | 65.38             |
| ss_cold | 155.29      | 156.37       | 0.70           | 53.34                   | 51.10             |
| ff_cold | 111.74      | 112.47       | 0.66           | 48.98                   | 47.20             |

In slow mode, which no row compares, the model read 308.7 ns against 329.6 ns at tt (6.4%, the same
command with fast=0); the slow second pole sits closer to the loop's crossing, where the two-pole fit
leaves most out.

### The feedback capacitor was read with the output's wiring (bench/model_caps.sp)
- Seen: at ff_cold the model's output step was 0.978 V against 0.9996 V of the transistors, outside the
  settle measure's 2% step check, so both model edges scored their hold and settle_err read 1345%.
- Cause: Cf was taken from the current of the source that drove OUT, which also charges CW2 (8 fF), the
  switch's junctions and its overlap to the gates, about 10 fF more than Cf. The model's gain Cin/Cf fell
  to 3.91.
- Fix: each capacitor is read as the current that arrives at the held node (INN), so only the capacitor
  between the two nodes counts; Ron likewise. Cf reads 0.5000 pF at tt, 4 x 0.5000 = Cin.

### The quarter tail slows settling but does not fail it (tests/faults/tail_quarter.patch)
- Seen: with M5 drawn at 12.5 um instead of 50 um in the schematic and the layout (LVS clean), fast-mode
  settling rose to 242.2 ns at tt, 307.8 ns at ss_hot, 286.0 ns at ss_cold and 187.5 ns at ff_cold
  (`signoff sim ... settle` on a faulted copy), all within the specification's 400 ns, and slow-mode
  settling to 771.6 ns at ss_cold, within 1600 ns. The fault's entry aimed at settle_fast is therefore a
  listed miss in signoff/pending.
- Cause: the unfaulted amplifier never slews on the 1 V step (its edges reach 36 to 38 V/us against
  I5/Cc = 94 V/us), so a quarter of the tail current costs bandwidth, not slew: gm1 falls by 2.5x, not
  4x, in moderate inversion, and the 2.5x margin of settle_fast (162.1 ns of 400 ns) absorbs it.
- Fix: none to the design, which is not slowed to let a fault be caught. The same patch fails noise_fast
  (103.6 uV against 100 uV at ss_hot), as the pair's lower gm raises its input-referred noise, and the
  entry tail_quarter_noise is caught there.

The model bench on the faulted copy (`signoff sim signoff/aalca.toml model --corner tt --at fast=1`)
shows the slip where it is, in the slew parameter and the pair:

| figure            | design | tail at a quarter | change  |
|-------------------|-------:|------------------:|--------:|
| i5_ua             | 48.88  | 12.68             | -74%    |
| slew_fall_v_us    | 94.39  | 24.49             | -74%    |
| gm1_us            | 239.3  | 97.4              | -59%    |
| gbw_mhz           | 73.56  | 29.93             | -59%    |
| p2_mhz            | 122.3  | 56.2              | -54%    |
| i7_ua             | 69.21  | 69.21             | 0       |
| t_xtor_ns         | 135.08 | 242.20            | +79%    |
| t_model_ns        | 136.16 | 245.08            | +80%    |
| settle_err_pct    | 0.80   | 1.19              |         |

The model still follows the faulted transistors within 1.2%, because its tail current and gm1 come from
the faulted cell's own runs.

### The leaves redrawn as circuits (design/*.sch)
The four leaf schematics were redrawn with wires in signal-flow order (supplies at top and bottom, inputs
on the left) and no device, attribute, pin or net changed. `make netlist` before and after gave
byte-identical build/aalca_*.spice for all four leaves (compared with cmp), LVS of the three drawn cells
still matched, and tests/faults/no_startup.patch was regenerated from the new aalca_bias.sch, whose
layout part is unchanged. `make schematics` renders them as doc/schematic_CELL.png.


## Step 5: the reset switch in hold, the fifth corner, a fresh clone

### The held output drooped 4.4 mV/ms at ff_hot (aalca_fb)
- Failed: with RST low after the rising step, the held output fell 4.40 mV over 1 ms at ff_hot in slow
  mode, four times the 1 mV band of the step, and 0.40 mV/ms at ff_cold (hand runs of bench/hold.sp on
  the first switch, reltol 1e-5). The design review found the same (RV6).
- Cause: the reset PMOS, W = 1 um, sat with its drain on INN, its gate on RSTB and its well on VDD. In hold
  its gate stands 2.6 V above INN, and gate-induced drain leakage with the drain junction put 2.06 pA into
  INN at ff_hot (a hand .op of the device alone). With the gate at INN's level the device drew 0.5 pA, and
  with its well at INN's level nothing. Gate-induced leakage comes from tunnelling, so it stays at cold.
- First fix, withdrawn: two transmission gates in series, OUT - TG1 - X - TG2 - INN, with X tied to VREF in
  hold and TG2's PMOS in a well on X. It cut the droop to 0.18 mV/ms, but the review of this step showed
  that every conversion then drew 11 fC from VREF as TG1's channel charge left X and M8 refilled it (S5-1):
  with 2000 columns on one 500 Ohm reference and 100 pF to 1 nF at the pin, a conversion failed to settle.
  It also needed a VREF port on aalca_fb, left the supply coupling where it was (S5-2), and an ordering
  chain of four inverters to keep the pedestal. A capacitor on X in place of the VREF switch drew no charge,
  but left X without a DC level in hold.
- Fix: one transmission gate as before, its PMOS at the kit's least width (0.3 um, it never conducts at
  the 1.0 V reset level), and its gate in hold on a quiet rail VQ, 2.27 to 2.56 V over the corners, about
  1.3 V above INN rather than 2.6 V. VQ comes from VDD through a 0.82 MOhm rhigh into three NMOS diodes,
  0.3 to 2.1 uA, with 0.2 pF to hold it. The devices now put 74 fA into INN at ff_hot (hand .op), and the
  droop reads 0.02 to 0.11 mV/ms at the five corners (`signoff sim ... hold` of this step).

### The dummy tied the held output to the supply (aalca_fb)
- Failed: a 0.1 V supply step in hold shifted the held output by -8.8 to -14.8 mV per volt on the first
  switch (hand runs of bench/hold.sp), 1.3 mV at ff_hot, outside the 1 mV band. The design review had
  counted the reset PMOS as the cause (RV6).
- Cause: in hold the dummy is on, and its whole gate capacitance couples RSTB, which is VDD, into INN. With
  the dummy's gate on a copy of RSTB that the step did not reach, the shift fell from -12.5 to -3.1 mV/V
  at tt; the PMOS's gate took only 0.2 mV/V more.
- Fix: the dummy's gate is driven from VQ too, by an inverter of its own, and VQ moves 0.04 to 0.19 V per
  volt of supply. The shift now reads -4.8 to -6.3 mV/V (hold_supply_mv_v, information), most of it the
  op-amp's own. The dummy's gate swings 2.3 to 2.6 V instead of VDD, so it is 2.2 um wide, not half of
  M1's 2.5 um.

### A slow RST edge moved the pedestal (aalca_fb)
- Failed: with RST falling in 200 ns through 200 Ohm, with no bench inverter ahead of the pin, the pedestal
  moved by 3.4 mV against a 2 ns edge at ff_cold (hand runs with two inverters in the cell; the review of
  this step measured the same slope on the two-gate switch, S5-4). A column line's RST edge degrades
  along a row, so the pedestal would too.
- Cause: a slow edge reached the gate and the dummy through one or two inverters still slow, and the share
  of the channel charge that goes to INN depends on how fast the gate falls.
- Fix: four inverters sharpen RST before the gate (RSTS) and the quiet inverter (RSTQ). The pedestal bench
  now runs a second copy with the 200 ns edge, and reset_pedestal holds the larger magnitude: -2.91 to
  +3.47 mV over the corners, the two edges within 0.2 mV of each other (`signoff sim ... pedestal`).

### The hold bench drifted by itself (bench/hold.sp)
- Failed: at the default tolerances the held output rose 0.83 mV/ms at tt (27 C), where no junction leaks.
- Cause: the held node floats, and ngspice's truncation error at reltol 1e-3 moves its charge.
- Fix: the bench runs at reltol 1e-5 and vntol 1e-8. On the first switch the droop at tt then read
  0.097 mV/ms; on the two-gate switch 0.111 mV/ms there and 0.117 mV/ms at reltol 1e-6 with abstol 1e-15
  (hand runs), so the bench has converged.

### make sim failed on a fresh clone (Makefile)
- Failed: on a clone with no build/, `make sim` netlisted the schematics and then signoff reported the
  extracted netlists of the drawn leaves as missing, and `make check` stopped at pytest, which the
  machine's Python lacks.
- Cause: sim, stab, noise and mode depended on the netlists alone, though the configuration simulates the
  drawn leaves from their extraction, and only .ci/run installed the Python packages.
- Fix: those targets depend on pex (which draws and extracts), a target `python` installs pytest, numpy and
  klayout where one is missing, and each target writes its runs to a folder of its own under build/runs,
  so that two targets started together do not meet in signoff's build folder.

## Step 6: the differential version on transistors

aalca_fd_ota and aalca_cmfb were sized in scratch decks at the five corners (hand runs; decks kept outside
the project), and design/fd_leaves.py types out their schematics. The figures below come from
`signoff run signoff/aalca_fd.toml` of this step (schematic leaves with wire-load estimates, the drawn
aalca_bias and aalca_comp extracted), unless a note names a hand run.

### ngspice found no reset-phase operating point (bench/*_fd.sp)
- Failed: every differential bench's operating point fell back to ngspice's transient one (the log's
  "Transient op started"), and the amplify-phase copies of stab_fd then sat with both op-amp inputs near
  1.66 V: the DM amplify loop read 1.3 dB at 10 Hz and loopgain.py printed 0 deg. offset_fd, which prints
  1000 mV for a transient operating point (design review FD4), failed every sample.
- Cause: in reset each side is a follower, and the clamp, the controlled loads and the CMFB leave a fold in
  the DC solution that gmin and source stepping do not get past. A VDD sweep at ss_cold fast shows one state
  above 2.62 V, so the circuit has no second state at its rated supply; the trouble is the solver's.
- Fix: each differential bench gives nodesets for the core's nodes (inputs and outputs 1 V, N1 0.72 V, VCMC
  1.1 V, VPB 1.95 V, TAIL 2.0 V, VFIX 1.3 V, ETAIL 2.1 V) and for each feedback network's quiet rail. No run of
  this step's sign-off fell back, at any corner or on any of the 30 mismatch samples. With the extracted
  leaves of step 7 the stab_fd runs at ff_hot fell back again, 3.6 V putting VPB, TAIL and ETAIL well above
  those values; they are now set from the supply (VDD - 1.35, VDD - 1.3 and VDD - 1.2 V).
- Failed again: the review of step 8 (S9-1) found stab_fd's amplify-phase copy at the crossing ff, 3.0 V,
  85 C still falling back, with its tail in triode, and loopgain.py printing 59.61 deg from that state; the
  crossings record had taken it as met. The quiet rails' nodeset (2.4 V) lay 0.25 V above VQ there.
- Fix: every post step that reads an operating point now runs bench/operating_point.py first, which fails
  the run on ngspice's transient fallback, in both versions' configurations. The quiet rails' nodesets are
  2.3 V in stab_fd and 2.26 V elsewhere (VQ is 2.26 V at ff_hot and 2.56 V at ss_cold); with them, and no
  other value tried, every differential bench found a true operating point at the five corners and the four
  crossings in both modes, and on offset_fd's 30 and psrr_fd's 10 mismatch samples (`signoff sim` runs of
  step 9). Operating points from a setting closer to each bench's own levels made more runs fall back, so
  the values stay those that the runs showed sound.

### The common-mode error read the edges (bench/settle_fd.sp)
- Failed: measured from the input edge to the end of the hold, the output common mode left VCM by 22 to
  38 mV in fast mode and 55 to 69 mV in slow mode (hand runs), against the plan's 20 mV for the hold.
- Cause: during an edge the single-sided drive moves the common mode, and the CMFB brings it back within
  180 ns, before the differential output settles.
- Fix: vcm_err_mv is the worst error over each hold once the settling limit has passed (400 ns fast,
  1.6 us slow): 0.84 to 3.6 mV at the five corners. It is printed as information; with mismatch, 30 seeds
  at tt gave a common-mode error sigma of 11.3 mV and at most 23 mV (hand runs), set by the VFIX leg (M9,
  M10) and the error pair, which no row holds.

### Two starts stopped at their first time point (bench/startup_fd.sp)
- Failed: the rail starts stopped at the initial time point in 3 of 20 hand runs, and in the sign-off run
  the held start stopped there at ff_cold in slow mode ("timestep too small" in the bias's output leg), so
  bias_startup had no figure.
- Cause: with uic every node without an initial condition starts at 0 V, including VINP, VINN and VCM
  behind their bench resistors, and a 100 ns first step leaves the solver too far to go.
- Fix: the copies start VINP, VINN and VCM at their sources' levels, and the transient's first step is
  10 ns. bench/startup.sp had the same stop at the crossing ss_hot_bcs with the new reset switch and got the
  same first step.

### The clamp held the outputs at the supply at low voltage (aalca_fd_ota)
- Seen: with 1 um followers, a VDD sweep in reset at ss_cold fast kept both outputs at the supply below
  2.72 V (hand run).
- Cause: the cell has no VCM pin, so the clamp compares SENSE with N1 itself through its own threshold; a
  weak follower cannot pull N1 up far enough while M7 holds the outputs high.
- Fix: 4 um followers, whose high state ends at 2.62 V, 0.38 V under the rated 3.0 V. In normal operation
  they carry 0.4 pA (fast) and 10 pA (slow) at ff_cold over the settled holds (settle_fd's clamp_na), far
  under the 1% of the half tail current that design review FD3 allows.

### The common-mode crossover follows the error pair less than planned (aalca_cmfb)
- Seen: design review FD1 expected twice the error pair's tail to move the common-mode crossover up by
  sqrt(2) to 2. It moved 1.25 times (9.00 to 11.26 MHz at tt fast), and twice the pair's width at the same
  currents moved it 1.20 times (9.00 to 10.80 MHz) (tests/test_fd_benches.py on the schematic).
- Cause: the loop balances the error pair's half current against the controlled load's (K = 1), so a
  larger tail leaves the pair's gm on the sensing side almost where it was. That does not explain the
  width case, whose cause was not isolated in this step.
- Fix: none to the design; the margin rows hold at every corner (62.3 deg worst). Both cases stay in the
  tests as listed misses (signoff/pending), and the measurement itself is shown on a differential
  macromodel of known DM and CM margins, and by a fixed VCMC, which opens the loop and fails the in-phase run.

## Step 7: the differential leaves and aalca_fb drawn

### The drawn core's gain bench latched (bench/fd_ota_gain.sp)
- Failed: the first run of the drawn core's own gain row read -209 dB at every corner, both outputs at VDD
  (`signoff run signoff/aalca_fd_ota.toml`).
- Cause: with SENSE held at 1.0 V by the bench the clamp cannot act, so the state with both outputs and
  inputs at VDD, the pair cut off and N1 at 0 is a valid operating point; nodesets moved it at tt only.
- Fix: SENSE is the outputs' mean through two 500 kOhm bench resistors, as aalca_cmfb's sense resistors
  make it, and the output common mode is held by a servo on VCMC that acts at DC only (1 TH and 1 F, as the
  bench's followers). A VCMC source set by a DC sweep could not replace it: the common mode moves volts per
  millivolt of VCMC, and the swept solution did not repeat at the operating point (1.46 V instead of 1.0 V
  at tt, hand run). The row reads 73.5 dB at worst (ff_hot, slow mode).

### A via stack left metal2 under its minimum area (layout/aalca_fd_ota.tcl)
- Failed: one M2.d error, 0.13 um2 of metal2 where a 0.26 um VSS track of the load row met the ring.
- Cause: the load row needs 0.26 um tracks, since three of them land on each 1.4 um finger, and the via
  stack onto the ring kept the track's width.
- Fix: the metal2 there is 0.25 um wider on each side.

### N1P and N1N carried unequal wiring (layout/aalca_fd_ota.tcl)
- Failed: the first extraction gave N1P 48.7 fF and N1N 44.4 fF.
- Cause: supply and bias tracks ran from a spine on one side only, so N1P ran beside VSS for longer.
- Fix: those tracks cross both halves' columns; N1P and N1N now carry 49.5 and 48.5 fF.

### rhigh read back as rppd (layout/extblock.py)
- Failed: LVS of aalca_cmfb found rppd where the schematic has rhigh, and the sense-wiring fault was
  "caught" only through that misreading.
- Cause: Magic writes rhigh without nSD (7/0) and without EXTBlock (111/0); without nSD the implant reads as
  rppd's.
- Fix: layout/extblock.py draws nSD equal to the pSD over each rhigh and EXTBlock around each body, as the
  kit's own rhigh cell does. The resistor array has a p+ ring of its own 1 um out, so that pSD holds no tap.

### The drawn feedback network read a gain ratio 0.14% low (layout/aalca_fb.tcl)
- Failed: the first extraction of aalca_fb read Cin/Cf 0.135% under 4 at tt and 0.150% at ff
  (`signoff run signoff/aalca_fb.toml`, row fb_gain_ratio), within its 0.5% but not from the units.
- Cause: Cf carried 0.68 fF more than each Cin unit's share of the plate fringe: 0.36 fF on INN's landing
  (the TopMetal1 tab and TopVia1 below Cf alone) and 0.31 fF on the switch's wiring.
- Fix: the same tab and TopVia1 under every unit, and TopMetal1 stubs on the outer sides of C1 and C4 so that
  every plate sees two strap ends: -0.063 to -0.077% over the corners. The rest is the switch's own wiring
  on the Cf side, 0.31 fF. The units sit in one row, C1 C2 C5 C3 C4, inside a ring of 16 dummy MIM strips.

### Two metal1 notches in the quiet rail (layout/aalca_fb.tcl)
- Failed: the kit's DRC deck found two M1.b errors on the first drawing: a 0.15 um notch between the VDD
  tap's via pad and the first inverter's source strap, and M16's source strap 0.1 um short of the VQ line.
- Fix: the via moved, and the strap runs onto the VQ line.

## Step 8: the differential model and the column records

model/aalca_fd.sv holds aalca's equations on each half: the pair's half current (I5/2) tanh(gm1 vd / I5)
into each side's Miller capacitor, the leak that sets A0, p2 and z, the rising slew limit, the charge on each
op-amp input through Cin, Cf and Cp, the reset switches, and a first-order common-mode loop whose crossover
is the transistors' own (stab_fd's amplify-phase CM loop, 7.7 to 12.4 MHz in fast mode). bench/model_fd.py
fits it from block runs at each corner and compares the differential 0.1% settling with settle_fd: 0.53 to
1.10% over the five corners (`signoff run signoff/aalca_fd.toml` of step 7, extracted leaves).

### The model's offset had the wrong sign (model/aalca_fd.sv)
- Failed: a 10 mV offset parameter held VOUTP - VOUTN at -10 mV in reset (tests/test_model_fd.py), while
  offset_fd, whose nominal figure the bench hands the model, prints VOUTP - VOUTN.
- Fix: the pair sees vd = INP - INN + Vos, so Vos is the offset bench's figure as it prints it.

### The capacitor run found no operating point (bench/model_fd_caps.sp)
- Failed: the differential capacitor run fell back to a transient operating point at tt, which the model
  bench refuses, although each half of the deck converged alone.
- Fix: nodesets for the stand-alone feedback networks' quiet rails, as the differential benches have.

The fixed-pattern record (`make fpn`, "AALCA: column fixed-pattern record") gives the offset sigma over 200
seeds as 1.31 mV (95% interval 1.19 to 1.45 mV), where the row's 30 seeds read 0.95 mV: design review RV7's
figure. It also shows aalca_fd's output common mode in reset spreading by 10.5 mV sigma, from the VFIX leg
and the CMFB's error pair; no row holds it, and offset_fd's 50 mV band (design review FD4) lies about five
sigma out. The load record (`make loads`, "AALCA: phase margin against output load") puts the largest load
that holds 55 deg at ff_hot at 1.36 pF for aalca (slow mode) and 1.95 pF for aalca_fd (DM loop, slow mode).
