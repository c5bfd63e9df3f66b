* The controller runs from build/rtl/ftnc_cal.vvp (make controller). ngspice
* lower-cases the path in the d_cosim line, so where the project path has
* capitals a deck must point it at a lower-case copy.

* BRIDGES
.model ftnc_cal_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ftnc_cal.vvp"]
.model ftnc_cal_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model ftnc_cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p

* CONTROLLER
acal_in [clk rst_n start cmp] [cal_clk cal_rst_n cal_start cal_cmp] ftnc_cal_in
acal [cal_clk cal_rst_n cal_start cal_cmp]
+ [cal_code5 cal_code4 cal_code3 cal_code2 cal_code1 cal_code0
+ cal_test_en cal_test_pol cal_track cal_strobe cal_done] ftnc_cal_rtl
acal_out [cal_code5 cal_code4 cal_code3 cal_code2 cal_code1 cal_code0
+ cal_test_en cal_test_pol cal_track cal_strobe cal_done]
+ [cal_code5_drv cal_code4_drv cal_code3_drv cal_code2_drv cal_code1_drv cal_code0_drv
+ cal_test_en_drv cal_test_pol_drv cal_track_drv cal_strobe_drv cal_done_drv] ftnc_cal_out

* OUTPUT DRIVERS
* About 1 kohm, the output resistance of a small standard cell.
rcal_code5 cal_code5_drv code5 1k
rcal_code4 cal_code4_drv code4 1k
rcal_code3 cal_code3_drv code3 1k
rcal_code2 cal_code2_drv code2 1k
rcal_code1 cal_code1_drv code1 1k
rcal_code0 cal_code0_drv code0 1k
rcal_test_en cal_test_en_drv test_en 1k
rcal_test_pol cal_test_pol_drv test_pol 1k
rcal_track cal_track_drv track 1k
rcal_strobe cal_strobe_drv strobe 1k
rcal_done cal_done_drv done 1k
