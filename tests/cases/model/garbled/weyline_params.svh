// round numbers: 30 fF * (1.8 - 0.9) V / (60 - 6) uA = 0.5 ns, and RWL reaches the supply
// 1.25 * 0.16 = 0.2 ns after half supply, so t_rbl = 0.2 / 2 + 0.5 = 0.6 ns; a read of 1
// takes 0.3 + 0.2 + 0.6 + 0.25 = 1.35 ns and a read of 0 0.4 + 0.35 = 0.75 ns
vdd_characterised = 1.8;
t_clk_wl = 0.3;
t_row = 0.2;
t_rwl_rise = 0.16;
c_rbl = 30;
v_trip = 0.9;
i_read = 60;
i_keeper = 6;
t_sense = 0.25 ns;
t_clk_rd = 0.4;
t_latch = 0.35;
t_out_hold = 0.6;
t_write = 1.0;
t_precharge = 1.5;
t_setup = 0.15;
t_hold = 0.1;
