# AALCA: a column readout amplifier for CMOS image sensors on IHP SG13G2

AALCA is the column amplifier of the sensor platform's image-sensor chips: an inverting switched-capacitor
stage of gain -Cin/Cf = -4 around a two-stage Miller op-amp, all sg13_hv devices on a 3.3 V supply (rated
3.0 to 3.6 V, -20 to 85 C). It settles a 1 V output step to 0.1% within 400 ns into a 1 pF column-ADC
sampling capacitor, drawing at most 0.3 mA; a slow mode (MODE low) that runs the op-amp at a quarter of its
current serves low-frame-rate capture. Four blocks, each an xschem schematic under design/, joined in
design/aalca.spice:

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

aalca_fd serves differential column ADCs with the same gain of four, speed, supply-current limit and corners.
VINP takes the pixel column and VINN the column's reference, each through its own Cin; the output is
VOUTP - VOUTN, a 1 V differential step from VINP's 0.25 V step, with both outputs held at VCM (1.0 V, the
reset level) by a common-mode feedback loop. Two new leaves join the shared ones, and design/aalca_fd.spice
connects them:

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

## Product cells

Both versions are drawn whole, from their leaves' layouts as they are signed off, as the cells a chip team
places: aalca (114.7 x 166.4 um) and aalca_fd (275.9 x 137.8 um). Each has an xschem symbol
(design/aalca.sym, design/aalca_fd.sym) for the chip's schematic, whose netlist takes the subcircuit from
design/aalca.spice or design/aalca_fd.spice with the leaves' netlists, and a LEF abstract (lef/aalca.lef,
lef/aalca_fd.lef) for the chip's floorplan. The supplies run as 2 um TopMetal1 rails across the cell's
width; TopMetal2 is left free. Each pin sits on the metal of its own net at the cell's edge, in the order
of the subcircuit's ports.

## Results

From `bash .ci/run` on a clean clone of commit 7468f47 with an empty HOME, 2026-12-25: signoff's
spec/table.md and values.csv of each configuration's run, from which doc/datasheet.md is generated (an
earlier `signoff run` of every configuration on commit 5c8382c gave the same tables). Every leaf is simulated from the C-only
extraction of its layout, with the NWell junctions that Magic leaves out added by `make pex`; the routes
between the leaves are estimates, which the product cells' extraction checks (below). Worst value over the
five corners tt, ss_hot, ss_cold, ff_cold, ff_hot and the row's modes.

The specification's rows of aalca (signoff/aalca.toml and, for the gain on the schematic,
aalca_schematic.toml) are given in the following table.

| row | limit | worst | where | status |
|---|---|---|---|---|
| settle_fast: 0.1% settling, fast mode | <= 400 ns | 163.2 ns | ss_hot | met |
| settle_slow: 0.1% settling, slow mode | <= 1600 ns | 436.9 ns | ss_cold | met |
| phase_margin, worse of amplify and reset phases, both modes | >= 55 deg | 59.39 deg | ff_hot, slow, reset phase | met |
| dc_gain, open loop, extracted / schematic | >= 66 dB | 79.5 / 79.9 dB | ss_hot, fast | met |
| noise_fast, input-referred 1 kHz-10 MHz (an estimate: reset kT/C omitted) | <= 100 uV | 68.2 uV | ss_hot | met |
| offset_sigma, 30 fixed-seed mismatch samples | <= 3 mV | 0.95 mV | tt | met |
| idd_fast, supply current with bias | <= 300 uA | 144.2 uA | tt | met |
| bias_startup, worse of ramp and zero-current start | <= 150 us | 86.0 us | ss_cold, slow | met |
| model_settle, real-number model against transistors | <= 15 % | 0.72 % | ss_hot | met |
| psrr_100k (stretch) | >= 40 dB | 54.1 dB | ff_hot | met |
| noise_slow, 1 kHz-2.5 MHz (stretch; an estimate) | <= 150 uV | 53.9 uV | ss_hot | met |

The specification's rows of aalca_fd (signoff/aalca_fd.toml and aalca_fd_schematic.toml) are given in the
following table.

| row | limit | worst | where | status |
|---|---|---|---|---|
| settle_fast, differential | <= 400 ns | 166.4 ns | ss_hot | met |
| settle_slow, differential | <= 1600 ns | 313.0 ns | ss_hot | met |
| phase_margin, differential mode | >= 55 deg | 65.34 deg | ff_hot, slow | met |
| phase_margin_cm, common-mode loop | >= 55 deg | 59.89 deg | ff_hot, slow | met |
| dc_gain, differential, extracted / schematic | >= 66 dB | 77.7 / 77.7 dB | ss_hot, fast | met |
| noise_fast at VINP (an estimate) | <= 100 uV | 68.4 uV | ss_hot | met |
| offset_sigma, differential, 30 samples | <= 3 mV | 1.20 mV | tt | met |
| idd_fast, with bias and CMFB | <= 300 uA | 233.1 uA | tt | met |
| bias_startup, worst of four starts, rails included | <= 150 us | 86.3 us | ss_cold, slow | met |
| model_settle, differential model | <= 15 % | 1.10 % | ss_cold | met |
| psrr_100k (stretch), worst of 10 mismatch samples | >= 40 dB | 72.6 dB | tt | met |
| noise_slow (stretch; an estimate) | <= 150 uV | 54.8 uV | ss_hot | met |

The project's own rows and goal, from the same runs, are given in the following table.

| row | limit | worst | where | status |
|---|---|---|---|---|
| settle_charge_pc, t_settle_fast x idd_fast at tt (goal) | <= 22 pC | 19.6 pC | tt | met |
| settle_fast_mismatch, 10 samples, each | <= 400 ns | 137.5 ns | tt | met |
| reset_pedestal, larger of a 2 ns and a 200 ns RST edge | <= 15 mV | 3.64 mV | ff_hot | met |
| hold_droop, 1 ms slow-mode hold | <= 1 mV/ms | 0.127 mV/ms | ff_cold | met |
| mode_change_reset (stretch) | <= 1 us | 0.21 us | ss_hot, into slow | met |
| model_noise, aalca / aalca_fd | <= 20 % | 4.2 / 3.7 % | ss_cold / ff_hot | met |
| clamp_off, aalca_fd's clamp in normal operation (schematic) | <= 1 % | 0.16 % | ff_hot, slow | met |
| cm_reset_mismatch, aalca_fd's common mode in reset, 30 samples, each | <= 20 mV | 25.35 mV | tt, sample 14 | unmet: on the open list |

The offset sigma reads 0.95 mV over the row's 30 fixed seeds; over 200 seeds the fixed-pattern record gives
1.31 mV (95% interval 1.19 to 1.45 mV), so most of the gap to the 1.62 mV of the first schematic is the
scatter of 30 samples ("AALCA design notes", step 3, and the design review's finding RV7).

The drawn cells, from their own runs, are given in the following table. Each has zero DRC errors in the
kit's deck, matches its schematic in LVS, measures clean on the project's own LU.b and wide-line spacing
script (`make rules`), and meets its own rows on its extraction.

| cell | area | wiring capacitance | own rows |
|---|---|---|---|
| aalca_ota | 2572.6 um2 | 293.7 fF | ota_gain 76.5 dB at worst |
| aalca_comp | 759.4 um2 | 37.4 fF | comp_rz 1.245 at worst (0.8 to 1.25) |
| aalca_bias | 3827.6 um2 | 220.2 fF | bias_start 86.4 us |
| aalca_fb | 5582.9 um2 | 175.2 fF | Cin/Cf within 0.077% of 4, Ron 1.31 kOhm |
| aalca_fd_ota | 3353.7 um2 | 440.7 fF | fd_ota_gain 73.5 dB at worst |
| aalca_cmfb | 2155.2 um2 | 180.4 fF | sense error 0.0004 mV |
| aalca (product) | 19094.1 um2 | 797.0 fF | whole cell settles in 163.3 ns at worst |
| aalca_fd (product) | 38010.7 um2 | 1536.5 fF | whole cell settles in 166.4 ns at worst |

The product cells, extracted whole, settle within 0.1 ns of the leaf-level runs whose routes are estimates.
The planted faults, in the same runs: the start-up leg removed fails bias_startup at every corner and mode,
an input-pair unit's drain taken to the other side fails LVS of aalca_ota, the CMFB's error pair swapped
fails aalca_fd's start-up (the outputs latch at a rail), and a sense resistor's end taken to the other output
fails LVS of aalca_cmfb. The op-amp's tail drawn at a quarter of its width fails noise_fast but not
settle_fast, which it slows to 309.7 ns at ss_hot: that entry is a listed miss on the open list.

The corner crossings of both versions met every row ("AALCA: each block's shortest bench at the corner
crossings", `make crossings`; least phase margin 58.5 deg, ff at 3.0 V and 85 C, slow mode), and the load
record puts the largest load that holds 55 deg at ff_hot at 1.36 pF for aalca and 1.95 pF for aalca_fd
("AALCA: phase margin against output load", `make loads`). What is not met or not built is in
signoff/pending, which `make check` prints: the tail fault's miss, the common mode under mismatch, and two
listed misses of the differential review's checks.

## Use

On a fresh machine with the tools below, these do all the set-up themselves (they install the Python packages
that are missing, netlist the schematics, draw and extract the drawn cells):

    make sim MODE=fast CORNER=tt      # the whole amplifier at transistor level: its settling time, t_settle_ns
    make check                        # the tests: netlist, layout, rules, extraction, LEF, pytest, signoff run
                                      # on each configuration, the datasheet into build/, the open list

Also `make stab MODE=slow` (phase margin by Tian's injection, loop closed at DC), `make noise MODE=fast`
(input-referred .noise integrated over 1 kHz-10 MHz), `make mode MODE=fast` (the mode bench: reset time
needed after a change into that mode) and `make sweep`. MODE is fast or slow; CORNER is one of tt, ss_hot,
ss_cold, ff_cold, ff_hot; VARIANT is se (aalca, the default) or fd (aalca_fd) for sim, stab, noise and
model-check; anything else stops with a message naming the valid values. Each target writes its runs to
build/runs/TARGET-VARIANT-CORNER-MODE/, so targets started together do not meet in signoff's build folder.

`make model-check CORNER=ss_hot` (VARIANT=fd for the differential model) runs the model bench at that corner:
it fits the real-number model, model/aalca.sv or model/aalca_fd.sv, to block runs of the drawn cells
(open-loop response, operating-point currents, capacitors, offset, noise and, for aalca_fd, the common-mode
loop's crossover), runs the settle bench's stimulus through the transistors and through the model in Icarus
Verilog, and prints t_model_ns, t_xtor_ns and settle_err_pct (the whole run is in
build/runs/model-check-VARIANT-CORNER-MODE.log). The models take MODE and RST as the amplifier does; MODE must
change only while RST is high.

`make datasheet` writes doc/datasheet.md, "AALCA datasheet", from the last sign-off runs under build/signoff/
and fails on a missing or garbled figure; where a report is missing, as in a clean clone, it runs the
sign-off first. `make plots` runs the settle, stab and noise benches of aalca at tt and redraws the
datasheet's plots, doc/plot_*.png. Neither is part of `make check`.

`make layout` draws every leaf and then both product cells from their Magic scripts (layout/CELL.tcl) into
build/layout/, `make rules` measures LU.b and the wide-line spacing rules on them with the project's own
KLayout script, `make pex` extracts them (`signoff extract`, capacitance only) and adds the NWell junctions,
`make lef` writes the product cells' LEF abstracts into build/lef/ (lef/ holds the committed copies, which
the sign-off holds equal to those), and `make pictures` renders doc/layout_CELL.png. `make schematics`
renders each leaf's schematic as doc/schematic_CELL.png (xschem's SVG, turned into PNG by the Python package
cairosvg).

Measured on this machine (8 cores), 2026-12-25: `make sim MODE=fast CORNER=tt` on a clean clone of commit
7468f47, with nothing built, took 34.5 s of wall time (netlisting, drawing and extracting included), and
`bash .ci/run` on a clean clone of commit 7468f47 took 17 min 49 s, of which pytest took 6 min 37 s.

Three records are made outside CI, each a make target that writes its document with the date and the
commands of its run, failures too: `make crossings` runs each block's shortest bench of both versions at the
corner crossings (slow and cold, fast and hot at 3.0 V, the passives' corners against the transistors'),
"AALCA: each block's shortest bench at the corner crossings" and its differential twin; `make fpn` runs 200
fixed mismatch seeds of the offset, pedestal and gain benches of both versions, "AALCA: column fixed-pattern
record"; and `make loads` sweeps the output load from 0.5 to 2 pF at the worst corner, "AALCA: phase margin
against output load". Each target fails when anything in it failed.

## Tools it needs

ngspice (45), xschem (3.4.7) with the IHP SG13G2 kit under $PDK_ROOT, Magic (8.3) and netgen for layout and
LVS, Python 3 with NumPy, pytest and the klayout module (the post steps, layout scripts and tests), iverilog
and vvp (Icarus Verilog, the models), GNU make, patch (the planted faults), and **signoff**, the project's
sign-off command (`signoff help`). `make plots` also needs matplotlib and `make schematics` cairosvg; CI runs
neither, so .ci/run does not install them. `make check` runs `signoff run` on each configuration in signoff/;
only a last line of **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the
open list (signoff/pending), and is not a sign-off.

## Layout of the project

design/ (the leaves' schematics and symbols, design/fd_leaves.py which types out the differential leaves,
aalca.spice and aalca_fd.spice, the product cells' symbols and assemble.py), layout/ (the Magic scripts of
the leaves and product cells, the LEF writer, the rule, well-junction and EXTBlock scripts), lef/ (the
product cells' LEF abstracts), bench/ (ngspice decks, their Python post steps and the records'
configurations), model/ (the two real-number models and their testbenches), signoff/ (each version's
configuration with its locked limits, one configuration for each drawn leaf and product cell, the
schematic-gain configurations, the open list), tests/ (pytest; cases/ holds the project's own test inputs,
faults/ the planted faults), doc/ (the datasheet and its plots, the design review table, design notes and the
attempts at missed rows, the records, the layout and schematic pictures), .ci/run (CI: installs what it
uses, runs make check).
