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

The core's own row is not hurt, because core_trim takes the difference of
the two polarities, which cancels a charge of one sign. The biquad therefore
stays on the schematic of bq_core in ``signoff/biquad.toml`` until the
internal nodes are drawn short (the crossbars, cascodes and output switches
of each stage beside its own devices, with local wiring) and Q and Crep are
centred again on the extracted core. The item is listed in
``signoff/pending`` (layout).
