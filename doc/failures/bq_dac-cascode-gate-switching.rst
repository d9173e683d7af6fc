bq_dac: slow code changes with switched cascode gates
=====================================================

The unit cells were first switched by pulling their cascode gates between the
cascode bias (the IBIAS node) and VSS. A step from code 0 to code 31 dumped
the charge of 31 gate lines onto the IBIAS node, which only the 0.5 uA
reference current can restore, so IOUT did not start to move for about
0.3 us and was still 2.6 % short 1 us after the step.

The cascode gates now stay on the IBIAS node, and each bit steers the drains
of its cascodes to the summing line or to VDD through a pair of NMOS switches.
IOUT now settles within about 0.3 us. The cells that are off still draw their
current from VDD, about 0.2 uA at code 13.
