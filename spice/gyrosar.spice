* gyrosar: the whole converter

.subckt gyrosar VDDA VSSA VREFIN VINP VINN CLK WAKE RST_N RZT1 RZT0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID

* ---- pins into the controller: two inverters each, then the bridge
xiclk1 VDDA VSSA CLK   clkb  dinv
xiclk2 VDDA VSSA clkb  clki  dinv
xiwk1  VDDA VSSA WAKE  wakeb dinv
xiwk2  VDDA VSSA wakeb wakei dinv
xirs1  VDDA VSSA RST_N rstb  dinv
xirs2  VDDA VSSA rstb  rsti  dinv
aain [clki rsti wakei q] [d_clk d_rst d_wake d_q] gy_adc
.model gy_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)

* ---- the controller: ins {clk, rst_n, wake, comp}, outs {pd, samp, st, dp[9:0], clkc,
*      trim[4:0], hs, dout[9:0], valid} (rtl/sar_ctrl_ng.sv)
actl [d_clk d_rst d_wake d_q]
+ [d_pd d_samp d_st d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_clkc
+  d_t4 d_t3 d_t2 d_t1 d_t0 d_hs d_o9 d_o8 d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_valid] gy_ctl
.model gy_ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"]

* ---- controller outputs to analog: 0.5 ns edges, 0 / VDDA
* (1 ns edges stalled one run in ngspice mid-edge; see the notes)
adac [d_pd d_samp d_st d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_clkc
+     d_t4 d_t3 d_t2 d_t1 d_t0 d_hs d_o9 d_o8 d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_valid]
+    [pd samp st dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 clkc
+     trim4 trim3 trim2 trim1 trim0 hs DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID] gy_dac
.model gy_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n
+ input_load=1f)

* ---- the analog core (spice/analog.spice)
xa VDDA VSSA VREFIN VINP VINN RZT1 RZT0 pd samp st dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ clkc trim4 trim3 trim2 trim1 trim0 hs q topp topn analog
.ends gyrosar
