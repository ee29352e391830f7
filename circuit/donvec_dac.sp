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

* edge dummies, one at each end of the two unit rows
* all terminals but the dump drain sit at vss, so the dummies load neither the tails nor the bias lines
Xdummy0 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy1 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy2 vss vss vss vss vss vss vss vdd vss donvec_unit
Xdummy3 vss vss vss vss vss vss vss vdd vss donvec_unit

* estimated wiring until the array is drawn, replace after extraction
Cwire_ip ip vss 30f
Cwire_in in vss 30f
Cwire_qp qp vss 30f
Cwire_qn qn vss 30f
Cwire_vbn vbn vss 40f
Cwire_vbc vbc vss 40f
Cwire_steer0 steer0 vss 5f
Cwire_steer1 steer1 vss 5f
Cwire_steer2 steer2 vss 5f
Cwire_steer3 steer3 vss 5f
Cwire_steer4 steer4 vss 5f
Cwire_steer5 steer5 vss 5f
Cwire_steer6 steer6 vss 5f
Cwire_steer7 steer7 vss 5f
Cwire_steer8 steer8 vss 5f
Cwire_steer9 steer9 vss 5f
Cwire_steer10 steer10 vss 5f
Cwire_steer11 steer11 vss 5f
Cwire_steer12 steer12 vss 5f
Cwire_steer13 steer13 vss 5f
Cwire_steer14 steer14 vss 5f
Cwire_steer15 steer15 vss 5f
Cwire_steer16 steer16 vss 5f
Cwire_steer17 steer17 vss 5f
Cwire_steer18 steer18 vss 5f
Cwire_steer19 steer19 vss 5f
Cwire_steer20 steer20 vss 5f
Cwire_steer21 steer21 vss 5f
Cwire_steer22 steer22 vss 5f
Cwire_steer23 steer23 vss 5f

.ends donvec_dac
