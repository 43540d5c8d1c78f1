* =============================================================================
* ce_dll.sp -- analog top of the deskew DLL
* =============================================================================

.subckt ce_dll ref fb en clk_out clk_free clk_logic arb0 arb1 arb2 arb3 arb4 arb5 arb6 arb7 swap
+ band0 band1 coarse0 coarse1 coarse2 coarse3 fine0 fine1 fine2 fine3 load vdd vss

* -----------------------------------------------------------------------------
* Receivers and clock buffers
* -----------------------------------------------------------------------------
Xrx_ref    ref     ref_rx   vdd vss ce_rx
Xrx_fb     fb      fb_rx    vdd vss ce_rx
Xbuf_ref   ref_rx  line_in  vdd vss ce_clkbuf
Xbuf_fb    fb_rx   dummy    vdd vss ce_clkbuf

* The feedback buffer carries a copy of the reference buffer's load: the first
* coarse cell, the pass gates of tap 0 and the divider's twelve clock fins of
* each type, so that both receivers see the same buffer input.
Xdummy_cell  dummy  dummy_t1  qb0 qb1 vdd vss ce_coarse_cell
Ndummy_tn    dummy  vss  dummy_tap  vss  nmos_rvt l=20n nfin=1   $ tap 0 pass gate, held off
Ndummy_tp    dummy  vdd  dummy_tap  vdd  pmos_rvt l=20n nfin=1   $ tap 0 pass gate, held off
Ndummy_cn    vss    dummy  vss  vss  nmos_rvt l=20n nfin=12  $ divider clock gates, n side
Ndummy_cp    vdd    dummy  vdd  vdd  pmos_rvt l=20n nfin=12  $ divider clock gates, p side

* -----------------------------------------------------------------------------
* Delay line
* -----------------------------------------------------------------------------
Xcoarse    line_in line_in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 qb0 qb1 vdd vss ce_coarse_line
Xmux       line_in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+          qs0 qs1 qs2 qs3 tap vdd vss ce_tap_mux
Xfine      tap     line_out qf0 qf1 qf2 qf3 qb0 qb1 vdd vss ce_fine_line
Xout       line_out clk_out vdd vss ce_out_buf

* -----------------------------------------------------------------------------
* Code retiming
* -----------------------------------------------------------------------------
Xretime    tap band0 band1 coarse0 coarse1 coarse2 coarse3 fine0 fine1 fine2 fine3 load
+          qb0 qb1 qs0 qs1 qs2 qs3 qf0 qf1 qf2 qf3 vdd vss ce_code_retime

* -----------------------------------------------------------------------------
* Divider
* -----------------------------------------------------------------------------
Xdiv       line_in en clk_free clk_logic win vdd vss ce_div8

* -----------------------------------------------------------------------------
* Phase detector
* -----------------------------------------------------------------------------
Xswitch    ref_rx fb_rx swap c1 c2 vdd vss ce_interchange
Xgate      c1 c2 win g1 g2 vdd vss ce_edge_gate
Xstdc      g1 g2 arb0 arb1 arb2 arb3 arb4 arb5 arb6 arb7 vdd vss ce_stdc

* -----------------------------------------------------------------------------
* Wire load
* -----------------------------------------------------------------------------
Cw_ref_rx     ref_rx     vss {cwire}
Cw_fb_rx      fb_rx      vss {cwire}
Cw_line_in    line_in    vss {cwire}
Cw_dummy      dummy      vss {cwire}
Cw_dummy_t1   dummy_t1   vss {cwire}
Cw_dummy_tap  dummy_tap  vss {cwire}
Cw_t1         t1         vss {cwire}
Cw_t2         t2         vss {cwire}
Cw_t3         t3         vss {cwire}
Cw_t4         t4         vss {cwire}
Cw_t5         t5         vss {cwire}
Cw_t6         t6         vss {cwire}
Cw_t7         t7         vss {cwire}
Cw_t8         t8         vss {cwire}
Cw_t9         t9         vss {cwire}
Cw_t10        t10        vss {cwire}
Cw_t11        t11        vss {cwire}
Cw_t12        t12        vss {cwire}
Cw_t13        t13        vss {cwire}
Cw_t14        t14        vss {cwire}
Cw_t15        t15        vss {cwire}
Cw_tap        tap        vss {cwire}
Cw_line_out   line_out   vss {cwire}
Cw_qb0        qb0        vss {cwire}
Cw_qb1        qb1        vss {cwire}
Cw_qs0        qs0        vss {cwire}
Cw_qs1        qs1        vss {cwire}
Cw_qs2        qs2        vss {cwire}
Cw_qs3        qs3        vss {cwire}
Cw_qf0        qf0        vss {cwire}
Cw_qf1        qf1        vss {cwire}
Cw_qf2        qf2        vss {cwire}
Cw_qf3        qf3        vss {cwire}
Cw_win        win        vss {cwire}
Cw_c1         c1         vss {cwire}
Cw_c2         c2         vss {cwire}
Cw_g1         g1         vss {cwire}
Cw_g2         g2         vss {cwire}
Cw_clk_out    clk_out    vss {cwire}
Cw_clk_free   clk_free   vss {cwire}
Cw_clk_logic  clk_logic  vss {cwire}
Cw_arb0       arb0       vss {cwire}
Cw_arb1       arb1       vss {cwire}
Cw_arb2       arb2       vss {cwire}
Cw_arb3       arb3       vss {cwire}
Cw_arb4       arb4       vss {cwire}
Cw_arb5       arb5       vss {cwire}
Cw_arb6       arb6       vss {cwire}
Cw_arb7       arb7       vss {cwire}

.ends ce_dll
