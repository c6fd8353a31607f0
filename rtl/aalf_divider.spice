.subckt aalf_divider clk rst_n range_sel clkf vdd vss

* pins to logic at mid-rail
* equal thresholds leave no unknown band, so Icarus never sees an x edge on clk
.model aalf_divider_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aread [%vd(clk vss) %vd(rst_n vss) %vd(range_sel vss)] [clk_d rst_n_d range_sel_d] aalf_divider_in

* the divider in Icarus
* ngspice lower-cases sim_args, and a missing file leaves only a warning with clkf held at 0,
* so a bench that uses this cell counts the clkf pulses it expects
.model aalf_divider_logic d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/rtl/aalf_divider.vvp"]
alogic [clk_d rst_n_d range_sel_d] [clkf_d] aalf_divider_logic

* logic to the kit buffer, with about a kit gate's edge
.model aalf_divider_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p
awrite [clkf_d] [%vd(gate vss)] aalf_divider_out
xbuffer clkf gate vdd vss sg13g2_buf_2

.ends aalf_divider
