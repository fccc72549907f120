# cm_reset_mismatch, attempt 1: a larger VFIX leg

Row: aalca_fd's output common mode against VCM in reset, each of 30 fixed-seed mismatch samples within the
start-up row's 20 mV band (signoff/aalca_fd.toml, design review S9-2).

Figure before: 25.35 mV at worst, 5 of 30 samples outside, on the extracted leaves
(`signoff sim signoff/aalca_fd.toml offset_fd --corner tt --at fast=1`, step 9). The same run on the
schematics (`--schematic`) gave 9.98 mV rms and 2 of 30 outside.

Tried: the fixed loads' bias leg at four times its area with its W/L kept, M9 11.66u/2u and M10 2.8u/6u, then
M9 retuned to 13.45u so that the nominal common mode sits at VCM again (11.66u left it 62 mV low and every
sample failed). Run on a copy of the project, schematic leaves:
`signoff sim signoff/aalca_fd.toml offset_fd --schematic --corner tt --at fast=1` with design/fd_leaves.py so
changed.

Figure after: 7.78 mV rms, at most 18.2 mV, none of 30 outside, against 9.98 mV rms on the same schematic
run without the change. The spread fell by a fifth, not the factor of about two that a 20 mV band at five
sigma needs: the VFIX leg is one source among several. The CMFB corrects a load error at only 24 mV per uA
(the error pair's gm with K = 1), so the fixed loads' and the error pair's own mismatch pass through almost
whole. Not taken into the design: the drawn core would need redrawing for a fifth of the spread.

Next: raise the common-mode loop's static gain (a larger error-pair gm at the same currents, or a larger
controlled share of the loads, checked against the common-mode margin of design review FD2).
