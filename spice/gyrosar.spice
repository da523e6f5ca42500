* gyrosar: the whole converter, hand-written SPICE level above the xschem leaf cells.
* 10-bit 500 kS/s differential SAR ADC: reference buffer, VCM divider, two split CDAC halves with
* bottom-plate switches and top-plate switches, StrongARM comparator with trim, and the controller
* rtl/sar_ctrl.sv running in Icarus through ngspice's d_cosim.
*
* Ports: VDDA VSSA VREFIN VINP VINN CLK WAKE RST_N RZT1 RZT0 DOUT9..DOUT0 VALID
*   VREFIN  1.2 V reference from the bench (through its source resistance)
*   VINP/N  differential input, 0..1.2 V each side, common mode 0.6 V; code = (VINP-VINN+1.2)/2.34 mV
*   CLK     16 MHz; WAKE high = convert; RST_N low = reset (all outputs known, asleep)
*   RZT1/0  Rz trim of the buffer (00 nominal)
*   DOUT, VALID  the code and its one-cycle strobe, 0 / VDDA
*
* Logic to analog: every d_cosim output goes through a dac_bridge with 0.5 ns edges (about the
* output slew of a small standard-cell driver) into a transistor gate of the block that uses it
* (each leaf has its own input inverter; with 1 ns edges one run, dc at ff_hot level 5, stalled in
* ngspice mid-edge, see the project's notes); the N half's
* plate codes are DP inverted by dinv cells. Analog to logic: CLK, WAKE and RST_N pass two dinv
* stages (a real gate on each pin), the comparator's Q drives an adc_bridge at VDDA/2.
* The controller's path: $ROOT/build/rtl/sar_ctrl.vvp, built by `make rtl`.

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

* ---- controller outputs to analog, 1 ns edges, 0 / VDDA
adac [d_pd d_samp d_st d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_clkc
+     d_t4 d_t3 d_t2 d_t1 d_t0 d_hs d_o9 d_o8 d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_o0 d_valid]
+    [pd samp st dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 clkc
+     trim4 trim3 trim2 trim1 trim0 hs DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID] gy_dac
.model gy_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n
+ input_load=1f)

* ---- reference: bias + ota2 in unity gain + the VREFBUF decap (spice/refbuf.spice)
xref VDDA VSSA pd VREFIN vrefbuf RZT1 RZT0 refbuf
xvcm vrefbuf VSSA pd vcm vcm
* estimated wire load of VREFBUF to the 22 plate switches and the VCM divider
cw_vref vrefbuf VSSA 60f

* ---- P half: plates follow DP; the dummy BD goes to VSSA after sampling
xcdp topp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd cdac
xsp9 VDDA VSSA VINP vrefbuf bp9 samp dp9 bpsw
xsp8 VDDA VSSA VINP vrefbuf bp8 samp dp8 bpsw
xsp7 VDDA VSSA VINP vrefbuf bp7 samp dp7 bpsw
xsp6 VDDA VSSA VINP vrefbuf bp6 samp dp6 bpsw
xsp5 VDDA VSSA VINP vrefbuf bp5 samp dp5 bpsw
xsp4 VDDA VSSA VINP vrefbuf bp4 samp dp4 bpsw
xsp3 VDDA VSSA VINP vrefbuf bp3 samp dp3 bpsw
xsp2 VDDA VSSA VINP vrefbuf bp2 samp dp2 bpsw
xsp1 VDDA VSSA VINP vrefbuf bp1 samp dp1 bpsw
xsp0 VDDA VSSA VINP vrefbuf bp0 samp dp0 bpsw
xspd VDDA VSSA VINP vrefbuf bpd samp VSSA bpsw
xtp  topp vcm st VSSA VDDA topsw

* ---- N half: plates follow DN = not DP; its dummy goes to VREF, so that the code boundaries
*      fall at VINP - VINN = -1.2 V + code * 2.34 mV
xdn9 VDDA VSSA dp9 dn9 dinv
xdn8 VDDA VSSA dp8 dn8 dinv
xdn7 VDDA VSSA dp7 dn7 dinv
xdn6 VDDA VSSA dp6 dn6 dinv
xdn5 VDDA VSSA dp5 dn5 dinv
xdn4 VDDA VSSA dp4 dn4 dinv
xdn3 VDDA VSSA dp3 dn3 dinv
xdn2 VDDA VSSA dp2 dn2 dinv
xdn1 VDDA VSSA dp1 dn1 dinv
xdn0 VDDA VSSA dp0 dn0 dinv
xcdn topn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd cdac
xsn9 VDDA VSSA VINN vrefbuf bn9 samp dn9 bpsw
xsn8 VDDA VSSA VINN vrefbuf bn8 samp dn8 bpsw
xsn7 VDDA VSSA VINN vrefbuf bn7 samp dn7 bpsw
xsn6 VDDA VSSA VINN vrefbuf bn6 samp dn6 bpsw
xsn5 VDDA VSSA VINN vrefbuf bn5 samp dn5 bpsw
xsn4 VDDA VSSA VINN vrefbuf bn4 samp dn4 bpsw
xsn3 VDDA VSSA VINN vrefbuf bn3 samp dn3 bpsw
xsn2 VDDA VSSA VINN vrefbuf bn2 samp dn2 bpsw
xsn1 VDDA VSSA VINN vrefbuf bn1 samp dn1 bpsw
xsn0 VDDA VSSA VINN vrefbuf bn0 samp dn0 bpsw
xsnd VDDA VSSA VINN vrefbuf bnd samp VDDA bpsw
xtn  topn vcm st VSSA VDDA topsw

* ---- comparator: INP on the N half's top plate, INN on the P half's, so Q = 1 keeps a trial bit
xcmp VDDA VSSA topn topp clkc q trim4 trim3 trim2 trim1 trim0 hs comp
.ends gyrosar
