* NORSHA analog top: blocks, logic drivers and estimated wire loads
* Written by scripts/make_top.py from the blocks' port lists; edit the script, not this file.
* Each logic output reaches its block through one kit inverter, so the logic drives the
* complement (pins named <pin>_l). Each block has its own supply pin for the power breakdown.

.subckt norsha ref_in
+ ckout refck div divd early caught scnt4 scnt3 scnt2 scnt1 scnt0 fcnt4
+ fcnt3 fcnt2 fcnt1 fcnt0 stap2 stap1 stap0 ftap2 ftap1 ftap0 en_l band7_l
+ band6_l band5_l band4_l band3_l band2_l band1_l band0_l fine63_l fine62_l fine61_l fine60_l fine59_l
+ fine58_l fine57_l fine56_l fine55_l fine54_l fine53_l fine52_l fine51_l fine50_l fine49_l fine48_l fine47_l
+ fine46_l fine45_l fine44_l fine43_l fine42_l fine41_l fine40_l fine39_l fine38_l fine37_l fine36_l fine35_l
+ fine34_l fine33_l fine32_l fine31_l fine30_l fine29_l fine28_l fine27_l fine26_l fine25_l fine24_l fine23_l
+ fine22_l fine21_l fine20_l fine19_l fine18_l fine17_l fine16_l fine15_l fine14_l fine13_l fine12_l fine11_l
+ fine10_l fine9_l fine8_l fine7_l fine6_l fine5_l fine4_l fine3_l fine2_l fine1_l fine0_l mod2_l
+ mod1_l mod0_l sync_l code9_l code8_l code7_l code6_l code5_l code4_l code3_l code2_l code1_l
+ code0_l zero_l clear_l vdd_ref vdd_bias vdd_dco vdd_mmd vdd_dtc vdd_tdc vdd_out vddl vss

* logic output drivers
xl_en en_l vss vss vddl vddl en sky130_fd_sc_hd__inv_2
xl_band7 band7_l vss vss vddl vddl band7 sky130_fd_sc_hd__inv_2
xl_band6 band6_l vss vss vddl vddl band6 sky130_fd_sc_hd__inv_2
xl_band5 band5_l vss vss vddl vddl band5 sky130_fd_sc_hd__inv_2
xl_band4 band4_l vss vss vddl vddl band4 sky130_fd_sc_hd__inv_2
xl_band3 band3_l vss vss vddl vddl band3 sky130_fd_sc_hd__inv_2
xl_band2 band2_l vss vss vddl vddl band2 sky130_fd_sc_hd__inv_2
xl_band1 band1_l vss vss vddl vddl band1 sky130_fd_sc_hd__inv_2
xl_band0 band0_l vss vss vddl vddl band0 sky130_fd_sc_hd__inv_2
xl_fine63 fine63_l vss vss vddl vddl fine63 sky130_fd_sc_hd__inv_2
xl_fine62 fine62_l vss vss vddl vddl fine62 sky130_fd_sc_hd__inv_2
xl_fine61 fine61_l vss vss vddl vddl fine61 sky130_fd_sc_hd__inv_2
xl_fine60 fine60_l vss vss vddl vddl fine60 sky130_fd_sc_hd__inv_2
xl_fine59 fine59_l vss vss vddl vddl fine59 sky130_fd_sc_hd__inv_2
xl_fine58 fine58_l vss vss vddl vddl fine58 sky130_fd_sc_hd__inv_2
xl_fine57 fine57_l vss vss vddl vddl fine57 sky130_fd_sc_hd__inv_2
xl_fine56 fine56_l vss vss vddl vddl fine56 sky130_fd_sc_hd__inv_2
xl_fine55 fine55_l vss vss vddl vddl fine55 sky130_fd_sc_hd__inv_2
xl_fine54 fine54_l vss vss vddl vddl fine54 sky130_fd_sc_hd__inv_2
xl_fine53 fine53_l vss vss vddl vddl fine53 sky130_fd_sc_hd__inv_2
xl_fine52 fine52_l vss vss vddl vddl fine52 sky130_fd_sc_hd__inv_2
xl_fine51 fine51_l vss vss vddl vddl fine51 sky130_fd_sc_hd__inv_2
xl_fine50 fine50_l vss vss vddl vddl fine50 sky130_fd_sc_hd__inv_2
xl_fine49 fine49_l vss vss vddl vddl fine49 sky130_fd_sc_hd__inv_2
xl_fine48 fine48_l vss vss vddl vddl fine48 sky130_fd_sc_hd__inv_2
xl_fine47 fine47_l vss vss vddl vddl fine47 sky130_fd_sc_hd__inv_2
xl_fine46 fine46_l vss vss vddl vddl fine46 sky130_fd_sc_hd__inv_2
xl_fine45 fine45_l vss vss vddl vddl fine45 sky130_fd_sc_hd__inv_2
xl_fine44 fine44_l vss vss vddl vddl fine44 sky130_fd_sc_hd__inv_2
xl_fine43 fine43_l vss vss vddl vddl fine43 sky130_fd_sc_hd__inv_2
xl_fine42 fine42_l vss vss vddl vddl fine42 sky130_fd_sc_hd__inv_2
xl_fine41 fine41_l vss vss vddl vddl fine41 sky130_fd_sc_hd__inv_2
xl_fine40 fine40_l vss vss vddl vddl fine40 sky130_fd_sc_hd__inv_2
xl_fine39 fine39_l vss vss vddl vddl fine39 sky130_fd_sc_hd__inv_2
xl_fine38 fine38_l vss vss vddl vddl fine38 sky130_fd_sc_hd__inv_2
xl_fine37 fine37_l vss vss vddl vddl fine37 sky130_fd_sc_hd__inv_2
xl_fine36 fine36_l vss vss vddl vddl fine36 sky130_fd_sc_hd__inv_2
xl_fine35 fine35_l vss vss vddl vddl fine35 sky130_fd_sc_hd__inv_2
xl_fine34 fine34_l vss vss vddl vddl fine34 sky130_fd_sc_hd__inv_2
xl_fine33 fine33_l vss vss vddl vddl fine33 sky130_fd_sc_hd__inv_2
xl_fine32 fine32_l vss vss vddl vddl fine32 sky130_fd_sc_hd__inv_2
xl_fine31 fine31_l vss vss vddl vddl fine31 sky130_fd_sc_hd__inv_2
xl_fine30 fine30_l vss vss vddl vddl fine30 sky130_fd_sc_hd__inv_2
xl_fine29 fine29_l vss vss vddl vddl fine29 sky130_fd_sc_hd__inv_2
xl_fine28 fine28_l vss vss vddl vddl fine28 sky130_fd_sc_hd__inv_2
xl_fine27 fine27_l vss vss vddl vddl fine27 sky130_fd_sc_hd__inv_2
xl_fine26 fine26_l vss vss vddl vddl fine26 sky130_fd_sc_hd__inv_2
xl_fine25 fine25_l vss vss vddl vddl fine25 sky130_fd_sc_hd__inv_2
xl_fine24 fine24_l vss vss vddl vddl fine24 sky130_fd_sc_hd__inv_2
xl_fine23 fine23_l vss vss vddl vddl fine23 sky130_fd_sc_hd__inv_2
xl_fine22 fine22_l vss vss vddl vddl fine22 sky130_fd_sc_hd__inv_2
xl_fine21 fine21_l vss vss vddl vddl fine21 sky130_fd_sc_hd__inv_2
xl_fine20 fine20_l vss vss vddl vddl fine20 sky130_fd_sc_hd__inv_2
xl_fine19 fine19_l vss vss vddl vddl fine19 sky130_fd_sc_hd__inv_2
xl_fine18 fine18_l vss vss vddl vddl fine18 sky130_fd_sc_hd__inv_2
xl_fine17 fine17_l vss vss vddl vddl fine17 sky130_fd_sc_hd__inv_2
xl_fine16 fine16_l vss vss vddl vddl fine16 sky130_fd_sc_hd__inv_2
xl_fine15 fine15_l vss vss vddl vddl fine15 sky130_fd_sc_hd__inv_2
xl_fine14 fine14_l vss vss vddl vddl fine14 sky130_fd_sc_hd__inv_2
xl_fine13 fine13_l vss vss vddl vddl fine13 sky130_fd_sc_hd__inv_2
xl_fine12 fine12_l vss vss vddl vddl fine12 sky130_fd_sc_hd__inv_2
xl_fine11 fine11_l vss vss vddl vddl fine11 sky130_fd_sc_hd__inv_2
xl_fine10 fine10_l vss vss vddl vddl fine10 sky130_fd_sc_hd__inv_2
xl_fine9 fine9_l vss vss vddl vddl fine9 sky130_fd_sc_hd__inv_2
xl_fine8 fine8_l vss vss vddl vddl fine8 sky130_fd_sc_hd__inv_2
xl_fine7 fine7_l vss vss vddl vddl fine7 sky130_fd_sc_hd__inv_2
xl_fine6 fine6_l vss vss vddl vddl fine6 sky130_fd_sc_hd__inv_2
xl_fine5 fine5_l vss vss vddl vddl fine5 sky130_fd_sc_hd__inv_2
xl_fine4 fine4_l vss vss vddl vddl fine4 sky130_fd_sc_hd__inv_2
xl_fine3 fine3_l vss vss vddl vddl fine3 sky130_fd_sc_hd__inv_2
xl_fine2 fine2_l vss vss vddl vddl fine2 sky130_fd_sc_hd__inv_2
xl_fine1 fine1_l vss vss vddl vddl fine1 sky130_fd_sc_hd__inv_2
xl_fine0 fine0_l vss vss vddl vddl fine0 sky130_fd_sc_hd__inv_2
xl_mod2 mod2_l vss vss vddl vddl mod2 sky130_fd_sc_hd__inv_2
xl_mod1 mod1_l vss vss vddl vddl mod1 sky130_fd_sc_hd__inv_2
xl_mod0 mod0_l vss vss vddl vddl mod0 sky130_fd_sc_hd__inv_2
xl_sync sync_l vss vss vddl vddl sync sky130_fd_sc_hd__inv_2
xl_code9 code9_l vss vss vddl vddl code9 sky130_fd_sc_hd__inv_2
xl_code8 code8_l vss vss vddl vddl code8 sky130_fd_sc_hd__inv_2
xl_code7 code7_l vss vss vddl vddl code7 sky130_fd_sc_hd__inv_2
xl_code6 code6_l vss vss vddl vddl code6 sky130_fd_sc_hd__inv_2
xl_code5 code5_l vss vss vddl vddl code5 sky130_fd_sc_hd__inv_2
xl_code4 code4_l vss vss vddl vddl code4 sky130_fd_sc_hd__inv_2
xl_code3 code3_l vss vss vddl vddl code3 sky130_fd_sc_hd__inv_2
xl_code2 code2_l vss vss vddl vddl code2 sky130_fd_sc_hd__inv_2
xl_code1 code1_l vss vss vddl vddl code1 sky130_fd_sc_hd__inv_2
xl_code0 code0_l vss vss vddl vddl code0 sky130_fd_sc_hd__inv_2
xl_zero zero_l vss vss vddl vddl zero sky130_fd_sc_hd__inv_2
xl_clear clear_l vss vss vddl vddl clear sky130_fd_sc_hd__inv_2

* blocks
xref ref_in refck vdd_ref vss refbuf
xbias vdd_bias vbp vbn vdd_bias vss bias  $ always enabled: no power-down mode yet
xdco en band7 band6 band5 band4 band3 band2 band1 band0 fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vbp vbn dcop dcon vdd_dco vss dco
xmmd dcop mod2 mod1 mod0 sync div vdd_mmd vss mmd
xdtc div code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 divd vdd_dtc vss dtc
xtdc refck divd zero clear early caught scnt4 scnt3 scnt2 scnt1 scnt0 fcnt4 fcnt3 fcnt2 fcnt1 fcnt0 stap2 stap1 stap0 ftap2 ftap1 ftap0 vdd_tdc vss tdc
xout dcon ckout vdd_out vss outbuf

* estimated wire loads
cw_refck refck vss 20f  $ REFCK to the TDC START pin and the logic, about 200 um
cw_dcop dcop vss 8f  $ DCO to the MMD clock pin, placed beside it
cw_dcon dcon vss 5f  $ DCO to outbuf, placed beside it
cw_div div vss 10f  $ MMD to the DTC and the logic, about 100 um
cw_divd divd vss 8f  $ DTC to the TDC STOP pin, placed beside it
cw_bias vbp vss 20f  $ bias lines to the DCO, about 200 um
cw_biasn vbn vss 20f  $ bias lines to the DCO, about 200 um
cw_early early vss 4f  $ TDC output to the logic, about 40 um
cw_caught caught vss 4f  $ TDC output to the logic, about 40 um
cw_scnt4 scnt4 vss 4f  $ TDC output to the logic, about 40 um
cw_scnt3 scnt3 vss 4f  $ TDC output to the logic, about 40 um
cw_scnt2 scnt2 vss 4f  $ TDC output to the logic, about 40 um
cw_scnt1 scnt1 vss 4f  $ TDC output to the logic, about 40 um
cw_scnt0 scnt0 vss 4f  $ TDC output to the logic, about 40 um
cw_fcnt4 fcnt4 vss 4f  $ TDC output to the logic, about 40 um
cw_fcnt3 fcnt3 vss 4f  $ TDC output to the logic, about 40 um
cw_fcnt2 fcnt2 vss 4f  $ TDC output to the logic, about 40 um
cw_fcnt1 fcnt1 vss 4f  $ TDC output to the logic, about 40 um
cw_fcnt0 fcnt0 vss 4f  $ TDC output to the logic, about 40 um
cw_stap2 stap2 vss 4f  $ TDC output to the logic, about 40 um
cw_stap1 stap1 vss 4f  $ TDC output to the logic, about 40 um
cw_stap0 stap0 vss 4f  $ TDC output to the logic, about 40 um
cw_ftap2 ftap2 vss 4f  $ TDC output to the logic, about 40 um
cw_ftap1 ftap1 vss 4f  $ TDC output to the logic, about 40 um
cw_ftap0 ftap0 vss 4f  $ TDC output to the logic, about 40 um
cw_en en vss 3f  $ logic driver to its block pin, about 30 um
cw_band7 band7 vss 3f  $ logic driver to its block pin, about 30 um
cw_band6 band6 vss 3f  $ logic driver to its block pin, about 30 um
cw_band5 band5 vss 3f  $ logic driver to its block pin, about 30 um
cw_band4 band4 vss 3f  $ logic driver to its block pin, about 30 um
cw_band3 band3 vss 3f  $ logic driver to its block pin, about 30 um
cw_band2 band2 vss 3f  $ logic driver to its block pin, about 30 um
cw_band1 band1 vss 3f  $ logic driver to its block pin, about 30 um
cw_band0 band0 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine63 fine63 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine62 fine62 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine61 fine61 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine60 fine60 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine59 fine59 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine58 fine58 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine57 fine57 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine56 fine56 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine55 fine55 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine54 fine54 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine53 fine53 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine52 fine52 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine51 fine51 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine50 fine50 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine49 fine49 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine48 fine48 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine47 fine47 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine46 fine46 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine45 fine45 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine44 fine44 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine43 fine43 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine42 fine42 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine41 fine41 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine40 fine40 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine39 fine39 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine38 fine38 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine37 fine37 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine36 fine36 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine35 fine35 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine34 fine34 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine33 fine33 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine32 fine32 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine31 fine31 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine30 fine30 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine29 fine29 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine28 fine28 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine27 fine27 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine26 fine26 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine25 fine25 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine24 fine24 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine23 fine23 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine22 fine22 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine21 fine21 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine20 fine20 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine19 fine19 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine18 fine18 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine17 fine17 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine16 fine16 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine15 fine15 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine14 fine14 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine13 fine13 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine12 fine12 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine11 fine11 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine10 fine10 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine9 fine9 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine8 fine8 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine7 fine7 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine6 fine6 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine5 fine5 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine4 fine4 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine3 fine3 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine2 fine2 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine1 fine1 vss 3f  $ logic driver to its block pin, about 30 um
cw_fine0 fine0 vss 3f  $ logic driver to its block pin, about 30 um
cw_mod2 mod2 vss 3f  $ logic driver to its block pin, about 30 um
cw_mod1 mod1 vss 3f  $ logic driver to its block pin, about 30 um
cw_mod0 mod0 vss 3f  $ logic driver to its block pin, about 30 um
cw_sync sync vss 3f  $ logic driver to its block pin, about 30 um
cw_code9 code9 vss 3f  $ logic driver to its block pin, about 30 um
cw_code8 code8 vss 3f  $ logic driver to its block pin, about 30 um
cw_code7 code7 vss 3f  $ logic driver to its block pin, about 30 um
cw_code6 code6 vss 3f  $ logic driver to its block pin, about 30 um
cw_code5 code5 vss 3f  $ logic driver to its block pin, about 30 um
cw_code4 code4 vss 3f  $ logic driver to its block pin, about 30 um
cw_code3 code3 vss 3f  $ logic driver to its block pin, about 30 um
cw_code2 code2 vss 3f  $ logic driver to its block pin, about 30 um
cw_code1 code1 vss 3f  $ logic driver to its block pin, about 30 um
cw_code0 code0 vss 3f  $ logic driver to its block pin, about 30 um
cw_zero zero vss 3f  $ logic driver to its block pin, about 30 um
cw_clear clear vss 3f  $ logic driver to its block pin, about 30 um
.ends norsha
