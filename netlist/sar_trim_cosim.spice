* Trim search logic, co-simulation view

* sar_trim (rtl/sar_trim.sv) runs in Icarus through d_cosim, built by make rtl.
* Every port is an analog net behind a kit buffer; XSPICE bridges touch only those buffers.
* d_cosim vectors follow the RTL's port order, a bus MSB first:
* in [clk rst_n cmp], out [code5 .. code0 half quarter acq strobe done].
* Needs the parameter vdd and the kit's standard-cell netlist.
* Icarus misses a reset that is already low at time zero, and d_cosim's outputs start at 0:
* a bench starts RST_N high and pulls it low within the first nanosecond, or every output
* reads 0 until the first rising CLK edge.

.subckt sar_trim_cosim VDD VSS CLK RST_N CMP B0 B1 B2 B3 B4 B5 HALF QUARTER ACQ STROBE DONE

* Input buffers
xin_clk clk_buf CLK VDD VSS sg13g2_buf_1
xin_rst rst_buf RST_N VDD VSS sg13g2_buf_1
xin_cmp cmp_buf CMP VDD VSS sg13g2_buf_1

* Analog to digital at half supply
* Full-swing buffer outputs, so one threshold: no unknown band.
ain [clk_buf rst_buf cmp_buf] [d_clk d_rst_n d_cmp] sar_trim_in
.model sar_trim_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* Search logic in Icarus
* delay: the kit flop's clock to output at light load, typical (~0.25 ns).
alogic [d_clk d_rst_n d_cmp]
+ [d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_half d_quarter d_acq d_strobe d_done] sar_trim_logic
.model sar_trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_trim.vvp"]
+ delay=250p

* Digital to analog, full rail
aout [d_b0 d_b1 d_b2 d_b3 d_b4 d_b5 d_half d_quarter d_acq d_strobe d_done]
+ [b0_in b1_in b2_in b3_in b4_in b5_in half_in quarter_in acq_in strobe_in done_in] sar_trim_out
.model sar_trim_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p)

* Bank bit drivers
* Bit k gates 2^k units (a switch finger, a pull-up and a pull-down a node), about 0.27 pF
* at bit 5, behind the bank's own gate resistor (100 kohm over 2^k): the buffer sees the
* resistor and the wire, and the bank sets the gate edge. buf_1 for the three small bits,
* buf_2 above, as sized before the resistor; the edge at the port no longer matters.
xout_b0 B0 b0_in VDD VSS sg13g2_buf_1
xout_b1 B1 b1_in VDD VSS sg13g2_buf_1
xout_b2 B2 b2_in VDD VSS sg13g2_buf_1
xout_b3 B3 b3_in VDD VSS sg13g2_buf_2
xout_b4 B4 b4_in VDD VSS sg13g2_buf_2
xout_b5 B5 b5_in VDD VSS sg13g2_buf_2

* Offset cells, mode and status drivers
* ACQ switches the acquisition segments of both cores.
xout_half HALF half_in VDD VSS sg13g2_buf_1
xout_quarter QUARTER quarter_in VDD VSS sg13g2_buf_1
xout_acq ACQ acq_in VDD VSS sg13g2_buf_2
xout_done DONE done_in VDD VSS sg13g2_buf_1

* Strobe driver, into the comparator's own clock buffer
xout_strobe STROBE strobe_in VDD VSS sg13g2_buf_2

.ends sar_trim_cosim
