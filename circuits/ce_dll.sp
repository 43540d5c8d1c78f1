* =============================================================================
* ce_dll.sp -- analog top of the deskew DLL
* =============================================================================

.subckt ce_dll ref fb en rst_n clk_out clk_free clk_logic arb0 arb1 arb2 arb3 arb4 arb5 arb6 arb7 swap
+ band0 band1 coarse0 coarse1 coarse2 coarse3 fine0 fine1 fine2 fine3 load vdd vss

* -----------------------------------------------------------------------------
* Receivers and clock buffers
* -----------------------------------------------------------------------------
Xrx_ref    ref     ref_rx   vdd vss ce_rx
Xrx_fb     fb      fb_rx    vdd vss ce_rx
Xbuf_ref   ref_rx  ref_buf  vdd vss ce_clkbuf
Xbuf_fb    fb_rx   dummy    vdd vss ce_clkbuf

* The feedback buffer carries a copy of the reference buffer's load: the line
* gate, with the first coarse cell and the tap-mux input of tap 0 behind it,
* and the divider's clock fins, so that both receivers see the same buffer
* input.
Xdummy_gate  dummy      en        dummy_line  vdd vss ce_line_gate
Xdummy_cell  dummy_line dummy_t1  qb0 qb1 vdd vss ce_coarse_cell
Ndummy_tn    dummy_tap  dummy_line  vss  vss  nmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ as the tap-mux input inverter of tap 0
Ndummy_tp    dummy_tap  dummy_line  vdd  vdd  pmos_rvt l=20n nfin=3 asej={3*ajfin} adej={3*ajfin} psej={3*pjfin} pdej={3*pjfin}       $ as the tap-mux input inverter of tap 0
Ndummy_cn    vss        dummy  vss  vss  nmos_rvt l=20n nfin=17 asej={17*ajfin} adej={17*ajfin} psej={17*pjfin} pdej={17*pjfin}  $ divider clock gates, n side
Ndummy_cp    vdd        dummy  vdd  vdd  pmos_rvt l=20n nfin=13 asej={13*ajfin} adej={13*ajfin} psej={13*pjfin} pdej={13*pjfin}  $ divider clock gates, p side

* -----------------------------------------------------------------------------
* Delay line
* -----------------------------------------------------------------------------
* The line stops low while en is low, so every tap is low, every select latch
* of the tap mux is open and follows the code flops before the first edge.
Xline_gate ref_buf en      line_in  vdd vss ce_line_gate
Xcoarse    line_in line_in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 qb0 qb1 vdd vss ce_coarse_line
Xmux       line_in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+          qs0 qs1 qs2 qs3 en tap vdd vss ce_tap_mux
Xfine      tap     line_out qf0 qf1 qf2 qf3 qb0 qb1 vdd vss ce_fine_line
Xout       line_out clk_out vdd vss ce_out_buf

* -----------------------------------------------------------------------------
* Code retiming
* -----------------------------------------------------------------------------
Xretime    tap band0 band1 coarse0 coarse1 coarse2 coarse3 fine0 fine1 fine2 fine3 load rst_n
+          qb0 qb1 qs0 qs1 qs2 qs3 qf0 qf1 qf2 qf3 vdd vss ce_code_retime

* -----------------------------------------------------------------------------
* Divider
* -----------------------------------------------------------------------------
Xdiv       ref_buf en clk_free clk_logic win vdd vss ce_div8

* -----------------------------------------------------------------------------
* Phase detector
* -----------------------------------------------------------------------------
Xswitch    ref_rx fb_rx swap c1 c2 vdd vss ce_interchange
Xgate      c1 c2 win g1 g2 vdd vss ce_edge_gate
Xstdc      g1 g2 arb0 arb1 arb2 arb3 arb4 arb5 arb6 arb7 vdd vss ce_stdc

* -----------------------------------------------------------------------------
* Wire load
* -----------------------------------------------------------------------------
* Each block loads its own outputs with a wire, so only the dummy tap, driven
* here, needs one.
Cw_dummy_tap  dummy_tap  vss {cwire}

.ends ce_dll
