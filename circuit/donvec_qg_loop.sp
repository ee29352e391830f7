.subckt donvec_qg_loop lo_ip lo_in lo_qp lo_qn rst_n vtp vtn iref_gen vdd vss

* quadrature detector
* two gilbert xors on one load pair, i under q in the first and q under i in the second, so that
* neither line has the faster path. det_p takes the current while i and q agree, so its level
* rises with D. the lines drive the lower pairs directly: at the upper crossing the lower switch
* that is on runs in triode, and its tail stays above 0.37 v at ss, 1.62 v, -40 c
* lower pairs least size: their offset moves both crossings of their line the opposite way, a duty
* change that the xor average does not see
xtail_iq tail_iq iref_gen vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 16 ua
xlower_ip src_ip lo_ip tail_iq vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlower_in src_in lo_in tail_iq vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* upper pairs: their offset over the line's slope is a timing error of one edge, so they are
* sized for matching. lvt keeps the upper source high enough for the lower switch
xupper_ip_qp det_p lo_qp src_ip vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupper_ip_qn det_n lo_qn src_ip vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupper_in_qp det_n lo_qp src_in vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupper_in_qn det_p lo_qn src_in vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xtail_qi tail_qi iref_gen vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 16 ua
xlower_qp src_qp lo_qp tail_qi vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlower_qn src_qn lo_qn tail_qi vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupper_qp_ip det_p lo_ip src_qp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupper_qp_in det_n lo_in src_qp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupper_qn_ip det_n lo_ip src_qn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupper_qn_in det_p lo_in src_qn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loads, 25 kohm and 620 um2 each for 0.14 % body mismatch. 32 ua gives 0.8 v differential,
* about 8.6 mv a degree. the loads, the ripple filter and the input pair's gates make the second pole
xload_p vdd det_p vss sky130_fd_pr__res_high_po_2p85 l=217
xload_n vdd det_n vss sky130_fd_pr__res_high_po_2p85 l=217

* ripple filter ahead of the integrator, so that the input pair stays inside its linear range
xfilter_p det_p in_p vss sky130_fd_pr__res_high_po_0p35 l=10
xfilter_n det_n in_n vss sky130_fd_pr__res_high_po_0p35 l=10
xfilter_c in_p in_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* integrator: fully differential folded cascode, the integrating capacitor across its outputs
* and a common-mode loop that holds their mean at vmid. vtp and vtn are the two outputs
xtail_gm tail_gm iref_gen vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 ua
xin_p fold_n in_p tail_gm vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin_n fold_p in_n tail_gm vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* fold sources and sinks, long and in strong inversion so that their current mismatch stays small
xtop_p fold_p bias_top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xtop_n fold_n bias_top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcascode_p vtp bias_pc fold_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode_n vtn bias_pc fold_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcascode_sink_p vtp bias_nc sink_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascode_sink_n vtn bias_nc sink_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_p sink_p bias_sink vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsink_n sink_n bias_sink vss vss sky130_fd_pr__nfet_01v8 w=3 l=12 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* bias
xbias_top_sink bias_top iref_gen vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 ua
xbias_top bias_top bias_top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=8 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xbias_sink_source bias_sink bias_top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=8 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xbias_sink bias_sink bias_sink vss vss sky130_fd_pr__nfet_01v8 w=5.7 l=12 nf=1 ad=1.653 as=1.653 pd=11.98 ps=11.98
xbias_nc_source bias_nc bias_top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbias_nc bias_nc bias_nc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_pc_sink bias_pc iref_gen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2.1 ua
xbias_pc bias_pc bias_pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* common-mode loop: nmos pairs compare each output with vmid, and the vmid sides set a small
* current into both fold nodes. the pairs are degenerated so that they stay linear over the full
* output swing, otherwise the common level follows the larger output
xcm_tail_sense_p cm_sense_p iref_gen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2.1 ua
xcm_tail_ref_p cm_ref_p iref_gen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2.1 ua
xcm_tail_sense_n cm_sense_n iref_gen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2.1 ua
xcm_tail_ref_n cm_ref_n iref_gen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2.1 ua
xcm_sense_p vdd vtp cm_sense_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm_ref_p common vmid cm_ref_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm_degen_p cm_sense_p cm_ref_p vss sky130_fd_pr__res_high_po_0p35 l=110
xcm_sense_n vdd vtn cm_sense_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm_ref_n common vmid cm_ref_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm_degen_n cm_sense_n cm_ref_n vss sky130_fd_pr__res_high_po_0p35 l=110
xcm_diode common common vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=8 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xcm_p fold_p common vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm_n fold_n common vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integrating capacitor, across the outputs and from each to vss, the latter for the common-mode loop.
* set by the forward path's steepest trim, about 240 deg/v at ss, -40 c, 800 mhz in, where the
* overshoot reads 16 %. the flattest, about 52 deg/v at ff, 85 c, 400 mhz in, locks in 170 ns
xcint vtp vtn sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7
xcint_p vtp vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xcint_n vtn vss sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6

* common level, vdd / 2
xref_top vdd vmid vss sky130_fd_pr__res_high_po_0p35 l=150
xref_bottom vmid vss vss sky130_fd_pr__res_high_po_0p35 l=150
xbypass_vmid vss vmid vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.7 pf

* reset: vtp and vtn shorted while rst_n is low, and the integrator's inputs too, so that the
* ota restarts from its balance point
xreset_inv_p rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreset_inv_n rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_n vtp rst vtn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_p vtp rst_n vtn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreset_in in_p rst_n in_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends donvec_qg_loop
