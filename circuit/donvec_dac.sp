.subckt donvec_dac vbn vbc ip in qp qn vdd vss
+ steer0 steer1 steer2 steer3 steer4 steer5 steer6 steer7 steer8 steer9 steer10 steer11
+ steer12 steer13 steer14 steer15 steer16 steer17 steer18 steer19 steer20 steer21 steer22 steer23

* i array, groups of 5, 4, 3 and 1
Xunit_i0_0 vbn vbc steer0 steer1 steer2 ip in vdd vss donvec_unit
Xunit_i0_1 vbn vbc steer0 steer1 steer2 ip in vdd vss donvec_unit
Xunit_i0_2 vbn vbc steer0 steer1 steer2 ip in vdd vss donvec_unit
Xunit_i0_3 vbn vbc steer0 steer1 steer2 ip in vdd vss donvec_unit
Xunit_i0_4 vbn vbc steer0 steer1 steer2 ip in vdd vss donvec_unit
Xunit_i1_0 vbn vbc steer3 steer4 steer5 ip in vdd vss donvec_unit
Xunit_i1_1 vbn vbc steer3 steer4 steer5 ip in vdd vss donvec_unit
Xunit_i1_2 vbn vbc steer3 steer4 steer5 ip in vdd vss donvec_unit
Xunit_i1_3 vbn vbc steer3 steer4 steer5 ip in vdd vss donvec_unit
Xunit_i2_0 vbn vbc steer6 steer7 steer8 ip in vdd vss donvec_unit
Xunit_i2_1 vbn vbc steer6 steer7 steer8 ip in vdd vss donvec_unit
Xunit_i2_2 vbn vbc steer6 steer7 steer8 ip in vdd vss donvec_unit
Xunit_i3_0 vbn vbc steer9 steer10 steer11 ip in vdd vss donvec_unit

* q array, groups of 5, 4, 3 and 1
Xunit_q0_0 vbn vbc steer12 steer13 steer14 qp qn vdd vss donvec_unit
Xunit_q0_1 vbn vbc steer12 steer13 steer14 qp qn vdd vss donvec_unit
Xunit_q0_2 vbn vbc steer12 steer13 steer14 qp qn vdd vss donvec_unit
Xunit_q0_3 vbn vbc steer12 steer13 steer14 qp qn vdd vss donvec_unit
Xunit_q0_4 vbn vbc steer12 steer13 steer14 qp qn vdd vss donvec_unit
Xunit_q1_0 vbn vbc steer15 steer16 steer17 qp qn vdd vss donvec_unit
Xunit_q1_1 vbn vbc steer15 steer16 steer17 qp qn vdd vss donvec_unit
Xunit_q1_2 vbn vbc steer15 steer16 steer17 qp qn vdd vss donvec_unit
Xunit_q1_3 vbn vbc steer15 steer16 steer17 qp qn vdd vss donvec_unit
Xunit_q2_0 vbn vbc steer18 steer19 steer20 qp qn vdd vss donvec_unit
Xunit_q2_1 vbn vbc steer18 steer19 steer20 qp qn vdd vss donvec_unit
Xunit_q2_2 vbn vbc steer18 steer19 steer20 qp qn vdd vss donvec_unit
Xunit_q3_0 vbn vbc steer21 steer22 steer23 qp qn vdd vss donvec_unit

* dummy units: a ring around the 3 x 9 array and one at its centre, 29 in all
* all terminals but the dump drain sit at vss, so the dummies load neither the tails nor the bias lines
Xdummy0 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy1 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy2 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy3 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy4 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy5 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy6 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy7 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy8 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy9 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy10 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy11 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy12 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy13 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy14 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy15 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy16 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy17 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy18 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy19 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy20 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy21 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy22 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy23 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy24 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy25 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy26 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy27 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy28 vss vss vss vss vss vss vss vdd vss donvec_unit

.ends donvec_dac
