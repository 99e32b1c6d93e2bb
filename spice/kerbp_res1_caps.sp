* kerbp first resonator capacitor array

.subckt kerbp_res1_caps sa_p ba_p sa_n ba_n sb_p bb_p sb_n bb_n
+ ka_p1 ma_p ga_p3 ga_p2 ga_p1 ga_p0
+ ka_n1 ma_n ga_n3 ga_n2 ga_n1 ga_n0
+ kb_p1 mb_p gb_p3 gb_p2 gb_p1 gb_p0
+ kb_n1 mb_n gb_n3 gb_n2 gb_n1 gb_n0
+ caa_s caa_o cba_s cba_o cab_s cab_o cbb_s cbb_o vcm vss

* Sampling capacitors, ten units each
xcsap_0 sa_p ba_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsap_1 sa_p ba_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsap_2 sa_p ba_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsap_3 sa_p ba_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsap_4 sa_p ba_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsap_5 sa_p ba_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsap_6 sa_p ba_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsap_7 sa_p ba_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsap_8 sa_p ba_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsap_9 sa_p ba_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsan_0 sa_n ba_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsan_1 sa_n ba_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsan_2 sa_n ba_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsan_3 sa_n ba_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsan_4 sa_n ba_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsan_5 sa_n ba_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsan_6 sa_n ba_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsan_7 sa_n ba_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsan_8 sa_n ba_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsan_9 sa_n ba_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsbp_0 sb_p bb_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsbp_1 sb_p bb_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsbp_2 sb_p bb_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsbp_3 sb_p bb_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsbp_4 sb_p bb_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsbp_5 sb_p bb_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsbp_6 sb_p bb_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsbp_7 sb_p bb_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsbp_8 sb_p bb_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsbp_9 sb_p bb_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsbn_0 sb_n bb_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsbn_1 sb_n bb_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsbn_2 sb_n bb_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsbn_3 sb_n bb_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsbn_4 sb_n bb_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsbn_5 sb_n bb_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsbn_6 sb_n bb_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsbn_7 sb_n bb_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsbn_8 sb_n bb_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsbn_9 sb_n bb_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Trim divider on Cs1A+
xkap_0 sa_p ka_p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xkap_1 ma_p ka_p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgap3_0 ma_p ga_p3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgap3_1 ma_p ga_p3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgap3_2 ma_p ga_p3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgap3_3 ma_p ga_p3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgap3_4 ma_p ga_p3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgap3_5 ma_p ga_p3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgap3_6 ma_p ga_p3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgap3_7 ma_p ga_p3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgap2_0 ma_p ga_p2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgap2_1 ma_p ga_p2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgap2_2 ma_p ga_p2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgap2_3 ma_p ga_p2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgap1_0 ma_p ga_p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgap1_1 ma_p ga_p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgap0_0 ma_p ga_p0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xhap_0 ma_p vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xhap_1 ma_p vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xhap_2 ma_p vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xhap_3 ma_p vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Trim divider on Cs1A-
xkan_0 sa_n ka_n1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xkan_1 ma_n ka_n1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgan3_0 ma_n ga_n3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgan3_1 ma_n ga_n3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgan3_2 ma_n ga_n3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgan3_3 ma_n ga_n3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgan3_4 ma_n ga_n3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgan3_5 ma_n ga_n3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgan3_6 ma_n ga_n3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgan3_7 ma_n ga_n3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgan2_0 ma_n ga_n2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgan2_1 ma_n ga_n2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgan2_2 ma_n ga_n2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgan2_3 ma_n ga_n2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgan1_0 ma_n ga_n1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgan1_1 ma_n ga_n1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgan0_0 ma_n ga_n0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xhan_0 ma_n vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xhan_1 ma_n vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xhan_2 ma_n vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xhan_3 ma_n vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Trim divider on Cs1B+
xkbp_0 sb_p kb_p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xkbp_1 mb_p kb_p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbp3_0 mb_p gb_p3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbp3_1 mb_p gb_p3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbp3_2 mb_p gb_p3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbp3_3 mb_p gb_p3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbp3_4 mb_p gb_p3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbp3_5 mb_p gb_p3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbp3_6 mb_p gb_p3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbp3_7 mb_p gb_p3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbp2_0 mb_p gb_p2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbp2_1 mb_p gb_p2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbp2_2 mb_p gb_p2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbp2_3 mb_p gb_p2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbp1_0 mb_p gb_p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbp1_1 mb_p gb_p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbp0_0 mb_p gb_p0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xhbp_0 mb_p vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xhbp_1 mb_p vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xhbp_2 mb_p vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xhbp_3 mb_p vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Trim divider on Cs1B-
xkbn_0 sb_n kb_n1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xkbn_1 mb_n kb_n1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbn3_0 mb_n gb_n3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbn3_1 mb_n gb_n3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbn3_2 mb_n gb_n3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbn3_3 mb_n gb_n3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbn3_4 mb_n gb_n3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbn3_5 mb_n gb_n3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbn3_6 mb_n gb_n3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbn3_7 mb_n gb_n3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbn2_0 mb_n gb_n2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbn2_1 mb_n gb_n2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbn2_2 mb_n gb_n2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbn2_3 mb_n gb_n2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbn1_0 mb_n gb_n1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbn1_1 mb_n gb_n1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xgbn0_0 mb_n gb_n0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xhbn_0 mb_n vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xhbn_1 mb_n vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xhbn_2 mb_n vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xhbn_3 mb_n vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Storage capacitors, fifty units each
xcaa_0 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_1 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_2 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_3 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_4 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_5 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_6 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_7 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_8 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_9 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_10 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_11 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_12 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_13 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_14 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_15 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_16 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_17 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_18 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_19 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_20 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_21 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_22 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_23 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_24 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_25 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_26 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_27 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_28 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_29 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_30 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_31 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_32 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_33 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_34 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_35 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_36 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_37 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_38 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_39 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_40 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_41 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_42 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_43 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_44 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_45 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_46 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_47 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_48 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcaa_49 caa_s caa_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_0 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_1 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_2 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_3 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_4 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_5 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_6 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_7 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_8 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_9 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_10 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_11 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_12 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_13 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_14 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_15 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_16 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_17 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_18 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_19 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_20 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_21 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_22 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_23 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_24 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_25 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_26 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_27 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_28 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_29 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_30 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_31 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_32 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_33 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_34 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_35 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_36 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_37 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_38 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_39 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_40 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_41 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_42 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_43 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_44 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_45 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_46 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_47 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_48 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcba_49 cba_s cba_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_0 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_1 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_2 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_3 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_4 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_5 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_6 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_7 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_8 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_9 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_10 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_11 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_12 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_13 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_14 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_15 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_16 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_17 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_18 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_19 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_20 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_21 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_22 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_23 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_24 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_25 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_26 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_27 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_28 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_29 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_30 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_31 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_32 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_33 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_34 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_35 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_36 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_37 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_38 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_39 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_40 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_41 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_42 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_43 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_44 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_45 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_46 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_47 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_48 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcab_49 cab_s cab_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_0 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_1 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_2 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_3 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_4 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_5 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_6 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_7 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_8 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_9 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_10 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_11 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_12 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_13 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_14 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_15 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_16 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_17 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_18 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_19 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_20 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_21 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_22 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_23 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_24 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_25 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_26 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_27 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_28 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_29 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_30 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_31 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_32 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_33 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_34 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_35 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_36 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_37 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_38 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_39 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_40 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_41 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_42 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_43 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_44 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_45 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_46 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_47 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_48 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbb_49 cbb_s cbb_o sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Dummy ring and the spare sites of the trim and storage rows
xdummy_0 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_1 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_2 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_3 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_4 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_5 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_6 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_7 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_8 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_9 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_10 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_11 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_12 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_13 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_14 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_15 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_16 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_17 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_18 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_19 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_20 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_21 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_22 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_23 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_24 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_25 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_26 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_27 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_28 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_29 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_30 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_31 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_32 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_33 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_34 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_35 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_36 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_37 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_38 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_39 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_40 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_41 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_42 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_43 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_44 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_45 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_46 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_47 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_48 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_49 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_50 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_51 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_52 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_53 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_54 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_55 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_56 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_57 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_58 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_59 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_60 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_61 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_62 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_63 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_64 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_65 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_66 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_67 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_68 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_69 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_70 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_71 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_72 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_73 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_74 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_75 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_76 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_77 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_78 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_79 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_80 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_81 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_82 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_83 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_84 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_85 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_86 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_87 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_88 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_89 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_90 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_91 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_92 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_93 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_94 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_95 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_96 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_97 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_98 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_99 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_100 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_101 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_102 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_103 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_104 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_105 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_106 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_107 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_108 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_109 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_110 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_111 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_112 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_113 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_114 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xdummy_115 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends kerbp_res1_caps
