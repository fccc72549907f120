# AALCA: a column readout amplifier for CMOS image sensors on IHP SG13G2

AALCA is the column amplifier of the sensor platform's image-sensor chips: an inverting switched-capacitor
stage of gain -Cin/Cf = -4 around a two-stage Miller op-amp, all sg13_hv devices on a 3.3 V supply (rated
3.0 to 3.6 V, -20 to 85 C). It settles a 1 V output step to 0.1% within 400 ns into a 1 pF column-ADC
sampling capacitor, drawing at most 0.3 mA; a quarter-current slow mode (MODE low) serves low-frame-rate
capture. Four blocks, each an xschem schematic under design/, joined in design/aalca.spice:

```
              RST ─────────────────────────┐
                          ┌──── aalca_fb ──┴─────────────────┐
 VIN ─(5k, bench)─────────┤ Cin 2p ──┬── INN       Cf 0.5p    │
                          │          └── TG(RST, RSTB) ───────┼── VOUT ── 1 pF (bench)
                          └──────────────┬────────────────────┘   │
                                         │INN                     │ (aalca joins OA and VOUT;
 VREF ────────────────────────── INP ┌───┴──── aalca_ota ────┐    │  stab puts Tian's probe
                                     │ PMOS pair, NMOS mirror │──OA┘  between them)
                                     │ NMOS CS stage          │   │
                                     └──VPB────────N1─────────┘   │
                                         │          │             │
 MODE ─► aalca_bias ──── VPB ────────────┴─► aalca_comp: Mz (triode) ─ Cc ─ OA
         beta-multiplier, rppd,                replica M8/M10/M11 sets Mz's gate
         start-up, 4:1 output legs
```

- **aalca_bias** (VDD VSS MODE VPB): constant-gm NMOS beta-multiplier (K = 4, rppd), a start-up leg, four
  2.5 uA output legs of which MODE low switches three off, into the PMOS diode that sets VPB (10 uA fast,
  2.5 uA slow), decoupled to VDD.
- **aalca_ota** (VDD VSS INP INN OUT N1 VPB): PMOS input pair 60u/1u with its own well, NMOS mirror, NMOS
  common-source second stage; tail 50 uA and second stage 70 uA in fast mode.
- **aalca_comp** (VDD VSS N1 OUT VPB): Cc = 0.52 pF cap_cmim in series with the triode nulling device Mz,
  whose gate a replica holds at Rz = (1/gm6)(1 + CL/Cc) in both modes (CL = 1.5 pF, the amplify-phase load).
- **aalca_fb** (VDD VSS VIN INN OUT RST): Cin = 4 and Cf = 1 units of 0.5 pF cap_cmim, the reset
  transmission gate (its NMOS conducts alone at the 1.0 V reset level) with its dummy, four inverters that
  sharpen RST, and a fifth on a quiet rail (VQ, about 2.4 V from VDD through rhigh into three diodes) that
  holds the gate PMOS and the dummy in hold, so that neither ties INN to VDD.

VREF, the reset level, must be held at 1.0 V by a source of at most 500 Ohm, with 5 pF of decoupling to VSS
at the pin. Every bench drives it that way, from a 1.0 V source through 500 Ohm with 5 pF at the pin. The
reference is shared by the columns of a chip, so its own noise is common to every column and is left out of
the noise figures.

## The fully differential version (aalca_fd)

aalca_fd serves differential column ADCs with the same gain of four, speed, current and corners. VINP takes
the pixel column and VINN the column's reference, each through its own Cin; the output is VOUTP - VOUTN, a
1 V differential step from VINP's 0.25 V step, with both outputs held at VCM (1.0 V, the reset level) by a
common-mode feedback loop. Two new leaves join the shared ones, and design/aalca_fd.spice connects them:

```
 VINP ─(5k)─ aalca_fb (P side) ── INN ─┐                 ┌─ OAP ── VOUTP ── 1 pF (bench)
 VINN ─(5k)─ aalca_fb (N side) ── INP ─┤ aalca_fd_ota    ├─ OAN ── VOUTN ── 1 pF (bench)
                                       │ PMOS pair, fixed│
 VCM ──────────────────────────────────┤ and controlled  │  aalca_comp x2 (N1P-OAP, N1N-OAN)
                                       │ loads, two CS   │
                                       └──VPB──VCMC──────┘
 MODE ─► aalca_bias ── VPB          aalca_cmfb: VOUTP, VOUTN sensed against VCM ─► VCMC
```

- **aalca_fd_ota** (VDD VSS INP INN OUTP OUTN N1P N1N VPB VCMC SENSE): the PMOS pair and tail of
  aalca_ota; NMOS first-stage loads, 70% fixed and 30% on VCMC; two NMOS common-source stages with PMOS loads
  from VPB; a common-mode clamp, NMOS followers from VDD with their gates on SENSE, that pulls N1P and N1N up
  if both outputs sit at a rail (off in normal operation).
- **aalca_cmfb** (VDD VSS OUTP OUTN VCM VCMC VPB SENSE): two rhigh sense resistors from the outputs to SENSE,
  bridged by cap_cmim; a PMOS error pair, SENSE against VCM, with its tail from VPB; the NMOS diode in the
  SENSE branch that sets VCMC and carries the controlled loads' current.
- aalca_bias, aalca_comp (twice) and aalca_fb (twice) as in aalca.

VCM must be held at 1.0 V as VREF is, by a source of at most 500 Ohm with 5 pF at the pin. VINN must be held
at the column's reference level through the same impedance as VINP.

Every figure, with its limit, corner, source (model, schematic or extracted layout) and run, is in the
datasheet, "AALCA datasheet" (doc/datasheet.md), which `make datasheet` writes from the last sign-off run.

## Results

From `bash .ci/run` on a clean clone of commit b0c2f61, 2026-12-25: signoff's spec/table.md and values.csv
of that run. The datasheet, generated from the same run, gives every figure with its corner, mode and source. The three drawn leaves (aalca_ota, aalca_comp, aalca_bias) are simulated from the C-only
extraction of their layouts, with the NWell junctions that Magic leaves out added by `make pex`; aalca_fb
stays schematic with its wire-load estimates, and the routes between the leaves are estimates ("AALCA design
notes", step 3). signoff prints these figures as "met on the schematic" because one leaf is still
schematic; the table gives the netlists that were simulated. Worst value over the specification's corners
tt, ss_hot, ss_cold, ff_cold and the row's modes.

| row | limit | worst | where | netlists | status |
|---|---|---|---|---|---|
| settle_fast: 0.1% settling, fast mode | <= 400 ns | 162.1 ns | ss_hot | extracted core | met |
| settle_slow: 0.1% settling, slow mode | <= 1600 ns | 435.5 ns | ss_cold | extracted core | met |
| phase_margin, worse of amplify and reset phases, both modes | >= 55 deg | 63.66 deg | ff_cold, fast, reset phase | extracted core | met |
| dc_gain, open loop | >= 66 dB | 79.9 dB | ss_hot, fast | schematic (signoff/aalca_schematic.toml) | met |
| dc_gain, the locked row | >= 66 dB | 79.5 dB | ss_hot, fast | extracted core | met |
| noise_fast, input-referred 1 kHz-10 MHz (an estimate: reset kT/C omitted) | <= 100 uV | 67.7 uV | ss_hot | extracted core | met |
| offset_sigma, 30 fixed-seed mismatch samples | <= 3 mV | 0.95 mV | tt | extracted core | met |
| idd_fast, supply current with bias | <= 300 uA | 143.3 uA | tt | extracted core | met |
| bias_startup, worse of ramp and zero-current start | <= 150 us | 86.0 us | ss_cold, slow | extracted core | met |
| model_settle, real-number model against transistors, fast-mode settling error | <= 15 % | 0.90 % | ss_hot | model and extracted core | met |
| psrr_100k (stretch) | >= 40 dB | 49.8 dB | ff_cold | extracted core | met |
| noise_slow, 1 kHz-2.5 MHz (stretch; an estimate) | <= 150 uV | 53.5 uV | ss_hot | extracted core | met |

The offset sigma reads 0.95 mV on the extracted core over the row's 30 fixed seeds, against 1.62 mV on the
schematic in step 2. Most of that difference is the scatter of 30 samples: with 200 seeds the two read 1.39
and 1.31 mV ("AALCA design notes", step 3, and the design review's finding RV7).

The project's own rows and goal, from the same run:

| row | limit | worst | where | netlists | status |
|---|---|---|---|---|---|
| settle_fast_tt, the figure of merit's settling time | <= 400 ns | 135.1 ns | tt | extracted core | met |
| settle_charge_pc, t_settle_fast x idd_fast at tt (goal) | <= 22 pC | 19.4 pC | tt | extracted core | met (19.7 pC on the schematic, 43.2 pC in the first cut) |
| settle_fast_mismatch, 10 fixed-seed samples, each | <= 400 ns | 136.4 ns | tt | extracted core | met |
| reset_pedestal, magnitude | <= 15 mV | 3.32 mV | ff_cold, slow | extracted core | met |
| mode_change_reset (stretch), reset needed after a MODE change | <= 1 us | 0.21 us | ss_hot, into slow | extracted core | met |
| ota_gain, the op-amp alone on a bench bias | >= 66 dB | 79.3 dB | ss_hot, fast | extracted aalca_ota | met |
| comp_rz, Rz over (1/gm6)(1 + CL/Cc) | 0.8 to 1.25 | 1.245 | ss_cold, fast | extracted aalca_comp | met |
| bias_start, the bias alone from a supply ramp | <= 150 us | 86.4 us | ss_cold, fast | extracted aalca_bias | met |
| model_noise, seeded model noise against the noise bench, error | <= 20 % | 4.2 % | ss_cold | model and extracted core | met |

The planted faults, in the same run: the start-up leg removed from the bias's schematic and layout failed
bias_startup at every corner and mode (250 us, the run's length), and one input-pair unit's drain taken to
the other side failed LVS of aalca_ota. The op-amp's tail drawn at a quarter of its width failed noise_fast
(103.6 uV at ss_hot) but not settle_fast, which it slows to 307.8 ns at ss_hot, within 400 ns: that entry is
a listed miss in signoff/pending ("AALCA design notes", step 4), and the model bench on the faulted copy
reads the tail current and the falling slew rate at a quarter of the design's. A MODE change made while RST
is low shifts the held output by 30.5 to 43.1 mV (the mode bench's dv_mode_mv in the same run), so MODE must
change only while RST is high.

The drawn cells, from the same run (signoff/aalca_ota.toml, aalca_comp.toml, aalca_bias.toml): each has
zero DRC errors in the kit's deck, matches its schematic in LVS, and measures clean on the project's own LU.b
and wide-line spacing script (`make rules`). wiring_fF is the capacitance of the netlist signed off, Magic's
wiring with the NWell junctions (shown apart).

| cell | area_um2 | wiring_fF | of which NWell junctions | layout |
|---|---|---|---|---|
| aalca_ota | 2572.6 | 293.7 | 143.0 fF (the pair's well on TAIL 67.8 fF) | doc/layout_aalca_ota.png |
| aalca_comp | 759.4 | 37.4 | 14.1 fF | doc/layout_aalca_comp.png |
| aalca_bias | 3827.6 | 220.2 | 71.9 fF | doc/layout_aalca_bias.png |

Every bench at every corner in both modes on the schematics is in the sweep record, "AALCA: every bench at
every corner in both modes" (`make sweep`, step 2), and the corner crossings on the drawn core are in
"AALCA: each block's shortest bench at the corner crossings" (`make crossings` on 2026-12-25): every row met
there, with the least phase margin 58.01 deg (ff, 3.0 V, 85 C, slow mode, `make crossings` of step 5). What is not met or not built
yet is in signoff/pending, which `make check` prints.

## Use

On a fresh machine with the tools below, these do all the set-up themselves (they install the Python packages
that are missing, netlist the schematics, draw and extract the drawn leaves):

    make sim MODE=fast CORNER=tt      # the whole amplifier at transistor level: its settling time, t_settle_ns
    make check                        # the tests: netlist, layout, rules, extraction, pytest, signoff run on
                                      # each configuration, the open list

Also `make stab MODE=slow` (phase margin by Tian's injection, loop closed at DC), `make noise MODE=fast`
(input-referred .noise integrated over 1 kHz-10 MHz), `make mode MODE=fast` (the mode bench: reset time
needed after a change into that mode) and `make sweep`. MODE is fast or slow; CORNER is one
of tt, ss_hot, ss_cold, ff_cold, ff_hot; VARIANT is se (aalca, the default) or fd (aalca_fd, the fully
differential version) for sim, stab, noise and model-check; anything else stops with a message naming the
valid values. Each target writes its runs to build/runs/TARGET-VARIANT-CORNER-MODE/, so targets started
together do not meet.

`make model-check CORNER=ss_hot` runs the model bench at that corner: it fits the real-number model
model/aalca.sv to block runs of the drawn core (open-loop response, operating-point currents, capacitors,
offset and noise), runs the settle bench's stimulus through the transistors and through the model in
Icarus Verilog, and prints t_model_ns, t_xtor_ns and settle_err_pct (the whole run is in
build/runs/model-check-se-CORNER-MODE.log). The model takes MODE and RST as the amplifier does; MODE must change only while
RST is high, and a change made with RST low warns and shifts the held output, as the transistors do.

`make datasheet` writes doc/datasheet.md from the last sign-off run under build/signoff/ and fails on a
missing or garbled figure. Where a report of the run is missing, as in a clean clone, it first runs `make
netlist layout pex` and `signoff run` on each configuration. `make plots` runs the settle, stab and noise
benches at tt (noise in both modes) and redraws the datasheet's plots, doc/plot_*.png. Neither is part of
`make check`.

`make layout` draws the three drawn leaves from their Magic scripts (layout/CELL.tcl) into build/layout/,
`make rules` measures LU.b and the wide-line spacing rules on them with the project's own KLayout script,
`make pex` extracts them (`signoff extract`, capacitance only) and adds the NWell junctions, and `make
pictures` renders doc/layout_CELL.png. `make schematics` renders each leaf's schematic as
doc/schematic_CELL.png (doc/render_schematic.py: xschem's SVG, turned into PNG by the Python package cairosvg);
it is not part of `make check`.

`make crossings` runs each block's shortest bench (startup, olgain, stab and settle, in the modes that their
rows name) once at the corner crossings of bench/crossings.toml: slow and cold, fast and hot at 3.0 V, and
the passives' corners against the transistors'. signoff judges every row there against the specification's
limits, and doc/crossings.md records the figures, misses and failed benches with the date of the run. It
is not part of `make check`, and the target fails when anything there failed.

Measured on this machine (8 cores), 2026-12-25: `make sim MODE=fast CORNER=tt` took 5.2 s of wall time
(netlists already made, step 2), and `bash .ci/run` on a clean clone of commit b0c2f61 took 3 min 38 s, of
which pytest took 1 min 35 s (the model's Icarus runs among them).

## Tools it needs

ngspice (45), xschem (3.4.7) with the IHP SG13G2 kit under $PDK_ROOT, Magic (8.3) and netgen for layout and
LVS, Python 3 with NumPy, pytest, the klayout module (the layout scripts), iverilog and vvp (Icarus Verilog,
the model), GNU make, patch (the planted faults), and **signoff**, the project's sign-off command (`signoff
help`). `make plots` also needs matplotlib and `make schematics` cairosvg; CI runs neither, so .ci/run does
not install them. `make check` runs `signoff run` on
each configuration in signoff/; only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed is on the open list (signoff/pending), and is not a sign-off.

## Layout of the project

design/ (leaves and aalca.spice), layout/ (the Magic scripts of the drawn leaves, the rule and well-junction
scripts), bench/ (ngspice decks and their Python post steps), signoff/ (aalca.toml, the locked
aalca.limits.toml, one configuration for each drawn leaf, aalca_schematic.toml for the open-loop gain on the
schematics, the open list), tests/ (pytest; cases/ holds the project's own test inputs, faults/ the planted faults),
doc/ (the datasheet and its plots, the design review table, design notes, the sweep and crossings records, the layout and schematic pictures), .ci/run (CI: installs what it uses, runs make check).
