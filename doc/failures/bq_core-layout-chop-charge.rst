bq_core: the drawn core's chop charge
=====================================

The first layout of bq_core (``make layout``) is DRC and LVS clean, and the
core alone meets its f0 row at every corner (``signoff run
signoff/core.toml``: 97.1 to 97.9 kHz, extracted, capacitance only). Its
wiring is one m3 track per net across each 300 um band, so the internal
nodes of stage 1 and of the replica carry 43 to 80 fF each (pair drains,
crossbar and mirror nodes), where the schematic's wire-load estimates were
2 to 5 fF.

At every chop the replica's two branches exchange roles, and the nodes
between its crossbars, cascodes and output switches move between the
mirror's diode level and the ramp's level. Their charge lands on RAMP in the
same direction in both polarities. replica_chop with the extracted core at
tt gives a ramp error of -12.2 mV with the step off (-0.25 mV on the
schematic), and the whole circuit's two searches end at 31 and 0 (cal_ac at
tt, ss_hot and ff_cold with the extracted core, on a private configuration
under build/). The same parasitics raise Q in core_trim to 0.78 at tt and
0.98 at ss_hot (0.70 and 0.87 on the schematic).

The core's own row was not hurt, because core_trim takes the difference of
the two polarities, which cancels a charge of one sign.

The layout now stacks stage 1 and the replica at one end of every band,
with stage 2 and the bias beside them, so their internal tracks are 15 to
70 um long instead of band-wide. The long devices (the input pairs and tails
at L = 20, the mirror loads at L = 12) are turned upright, which brings the
pair array from 300 um down to about 35 um. The internal nodes now carry 6 to
38 fF (the pair gates 31 to 38 fF, of which about half is their own gate
poly), the wiring capacitance fell from 2,059 to 1,209 fF and the area from
15,073 to 14,217 um2. replica_chop with the extracted core gives -0.30 mV
at tt, and the whole circuit calibrates with it (cal_ac, tt: codes 14 and
15, f0 100.03 kHz, Q 0.744).

A mirror image of the two stages' switch groups equalised the output nodes
(23.0 and 22.0 fF instead of 21.7 and 28.4 fF) but made the chop error
-1.44 mV, so coupling from the replica's control lines matters more than the
node totals, and it was not kept.

While the upright PMOS loads were added, their diffusion shift of 0.1775 um
put some terminal columns off the 5 nm grid. Magic then wrote one via2 only
0.275 um wide, with no cut, into the GDS, which opened the mirror's gate
node G1, and Magic's own DRC count did not show it (LVS did). The script
now snaps every column to the grid.

Magic's three problems at GDS output
------------------------------------

While it writes the GDS, Magic reports three problems ("parent and child
disagree on CIF", layer RPM). They are the top 0.26 um of the RPM shapes of
the degeneration resistors RKHP, RKLP and RKKB, which stand 0.7 um apart,
close enough for Magic to regenerate their RPM in the parent cell. The GDS
was read back in KLayout: each of the three strips is fully covered by RPM,
and the four resistors' RPM merges into four plain rectangles from 23.2 to
40.3 um in y, the same as for RKKA, which is not flagged. No RPM space falls
under 0.84 um, and KLayout's DRC and the layout-against-schematic match
pass (``signoff run signoff/core.toml --only drc,lvs``). The three messages
therefore change nothing in the written layout. Spacing the resistors
beyond Magic's interaction distance would widen the widest band and the
core, so it was not done.
