bq_cmp: hysteresis from the output latch
========================================

The first version of bq_cmp drove the NAND set-reset latch straight from the
StrongARM outputs XP and XN. In the cmp_pol testbench at tt the threshold was
-2.65 mV in polarity A and +2.52 mV in polarity B, so pol_diff_mv was -5.2
against a limit of 0.1. The comparator favoured its previous decision, which
is opposite in the two polarities.

The cause is the gate capacitance of the NAND inputs. Its value depends on
the stored state (a conducting series NMOS with its source at ground loads
its gate with the full channel capacitance, an NMOS with a floating source
does not), so XP and XN see different loads after a 1 than after a 0.

XP and XN now drive two equal minimum inverters, whose input capacitance
depends only on XP and XN, and the inverters drive a NOR set-reset latch.
pol_diff_mv dropped to about -0.006 at tt.
