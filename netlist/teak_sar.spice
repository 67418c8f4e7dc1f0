* teak_sar: the calibration logic's view in ngspice, not a transistor block.
* rtl/teak_sar.sv acts through d_cosim (Icarus, compiled by `make rtl` into
* build/rtl/teak_sar.vvp); its inputs enter through adc_bridge at vdd / 2 and
* its outputs leave through dac_bridge at 0 and vdd. An unknown output drives
* 0, so en, latch and done read low and the loop stays closed (teak_cal).
* d_cosim lists a vector port as the module declares it, t[5:0]: t5 first.

.subckt teak_sar clk rst_n pdb cal cmp en latch t0 t1 t2 t3 t4 t5 done
abin [clk rst_n pdb cal cmp] [clk_d rst_n_d pdb_d cal_d cmp_d] teak_sar_in
alogic [clk_d rst_n_d pdb_d cal_d cmp_d] [en_d latch_d t5_d t4_d t3_d t2_d t1_d t0_d done_d] teak_sar_rtl
about [en_d latch_d t0_d t1_d t2_d t3_d t4_d t5_d done_d] [en latch t0 t1 t2 t3 t4 t5 done] teak_sar_out
.model teak_sar_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model teak_sar_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/teak_sar.vvp"]
.model teak_sar_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=1n t_fall=1n)
.ends teak_sar
