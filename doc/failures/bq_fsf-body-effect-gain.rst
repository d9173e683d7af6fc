Follower gain of 0.82 from body effect
======================================

The first cut of the flipped source follower had its input device (MIN,
nfet_01v8 8/1) with the body on VSS. Its gain from IN to OUT at 10 kHz was
0.82 at tt, well under the 0.9 that the filter output needs.

The source of MIN moves with the signal while its body does not, so the gain
is gm / (gm + gmb), about 1/n in weak inversion.

MIN now sits in its own p-well over deep n-well with the body tied to OUT.
The gain is 0.995 at every corner that was simulated, and OUT rises by about
60 mV because the threshold no longer carries the body effect. The layout
must give MIN the isolated p-well, and the p-well to deep n-well junction
loads OUT (it is counted in the OUT wire load).
