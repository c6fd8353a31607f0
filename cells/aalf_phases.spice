.subckt aalf_phases clkf p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss

* clock in
xm_in_n clkfb clkf vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small gates throughout, each loaded by a few fF
xm_in_p clkfb clkf vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* phase 1 starts only once p2 is below the nor threshold
xm1_nor_na want1 clkfb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1_nor_nb want1 p2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1_nor_pa want1_stack clkfb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair at four times the nmos width for a mid-rail threshold
xm1_nor_pb want1 p2 want1_stack vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* non-overlap delay from rhigh and one unit cap, so its spread follows the resistor more than the thresholds
xm1_rc_n want1b want1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1_rc_p want1b want1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr1_gap want1b gap1 vss rhigh w=0.5u l=80u ; 55 ns of non-overlap at tt, 34 at ff_hot, 81 at ss_cold
xc1_gap gap1 vss cap_cmim w=11.5u l=11.5u
xm1_gapsense_n early1 gap1 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long channels limit the crowbar current on the slow ramp
xm1_gapsense_p early1 gap1 vdd vdd sg13_lv_pmos w=0.8u l=2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* early phase
xm1_early_n early1n early1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1_early_p early1n early1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm1_drive_e_n p1e early1n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.3 pF line in 3 ns at ss_cold
xm1_drive_e_p p1e early1n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm1_early_b_n early1p early1n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1_early_b_p early1p early1n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm1_drive_eb_n p1eb early1p vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm1_drive_eb_p p1eb early1p vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* lead delay
xr1_lead early1n lead1 vss rhigh w=0.5u l=55u ; 26 ns of lead at tt, 16 at ff_hot
xc1_lead lead1 vss cap_cmim w=11.5u l=11.5u
xm1_leadsense_n late1 lead1 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1_leadsense_p late1 lead1 vdd vdd sg13_lv_pmos w=0.8u l=2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* main phase, rising with the early phase and falling with its delayed copy
xm1_or_na main1n early1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1_or_nb main1n late1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1_or_pa main1n_stack early1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair at four times the nmos width for a mid-rail threshold
xm1_or_pb main1n late1 main1n_stack vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm1_drive_n p1 main1n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm1_drive_p p1 main1n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm1_main_b_n main1p main1n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm1_main_b_p main1p main1n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm1_drive_b_n p1b main1p vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm1_drive_b_p p1b main1p vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* phase 2 starts only once p1 is below the nor threshold
xm2_nor_na want2 clkf vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2_nor_nb want2 p1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2_nor_pa want2_stack clkf vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair at four times the nmos width for a mid-rail threshold
xm2_nor_pb want2 p1 want2_stack vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* non-overlap delay from rhigh and one unit cap, so its spread follows the resistor more than the thresholds
xm2_rc_n want2b want2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2_rc_p want2b want2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xr2_gap want2b gap2 vss rhigh w=0.5u l=80u ; 55 ns of non-overlap at tt, 34 at ff_hot, 81 at ss_cold
xc2_gap gap2 vss cap_cmim w=11.5u l=11.5u
xm2_gapsense_n early2 gap2 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long channels limit the crowbar current on the slow ramp
xm2_gapsense_p early2 gap2 vdd vdd sg13_lv_pmos w=0.8u l=2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* early phase
xm2_early_n early2n early2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2_early_p early2n early2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm2_drive_e_n p2e early2n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 0.3 pF line in 3 ns at ss_cold
xm2_drive_e_p p2e early2n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm2_early_b_n early2p early2n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2_early_b_p early2p early2n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm2_drive_eb_n p2eb early2p vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm2_drive_eb_p p2eb early2p vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* lead delay
xr2_lead early2n lead2 vss rhigh w=0.5u l=55u ; 26 ns of lead at tt, 16 at ff_hot
xc2_lead lead2 vss cap_cmim w=11.5u l=11.5u
xm2_leadsense_n late2 lead2 vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2_leadsense_p late2 lead2 vdd vdd sg13_lv_pmos w=0.8u l=2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* main phase, rising with the early phase and falling with its delayed copy
xm2_or_na main2n early2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2_or_nb main2n late2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2_or_pa main2n_stack early2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; series pair at four times the nmos width for a mid-rail threshold
xm2_or_pb main2n late2 main2n_stack vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xm2_drive_n p2 main2n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm2_drive_p p2 main2n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm2_main_b_n main2p main2n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm2_main_b_p main2p main2n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm2_drive_b_n p2b main2p vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm2_drive_b_p p2b main2p vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

.ends aalf_phases
