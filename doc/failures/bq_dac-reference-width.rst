bq_dac: reference ratio moved with the process corner
=====================================================

The reference sink was first one device of 22 um width split into 44 fingers,
against unit sinks of 0.5 um. At tt the ratio was 44 as intended, but it was
49.9 at ss and 39.5 at ff, so Iunit/IBIAS moved by +/-12 % and the code that
gives 3.14 uS moved from code 13 at tt to code 23 at ss_cold and code 5 at
ff_cold. The model picks its bin and corner shift from the total width, so a
multi-finger device does not track a narrow unit.

The reference sink, its cascode and the IFSF copy are now built from 44
instances of the unit devices. The code for 3.14 uS now stays between 10.9 and
14.8 across the five sign-off corners.
