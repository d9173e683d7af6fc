bq_core: output resistance limited by the input pair
====================================================

The first stage had a plain lvt input pair (1.5/12 um) under a cascoded PMOS
load. The output resistance at BP, HP and LP came out at 46 MOhm at tt, barely
above the 40 MOhm limit, because the drain resistance of the output-side pair
device (gds about 21 nS at 0.24 uA) sets it and drops further when hot.

An NMOS cascode on each pair device was added. With its gate tied to VCM the
wide lvt cascode left only 0.13 V across the pair, and gm fell by 15 %. The
cascode gate is now driven by VBNC, made by a follower (pair device, gate on
VCM) that copies the pair source voltage and a long lvt diode on top of it
that adds about 0.25 V. The pair keeps 0.21 to 0.31 V across all corners and
the output resistance is about 0.8 GOhm.

With the later core (one stage 2 pair with mirrored outputs, 2.5/20 pairs)
core_gm gives 315 to 561 MOhm at BP over the corners.
