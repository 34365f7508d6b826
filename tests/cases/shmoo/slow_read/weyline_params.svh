// the round numbers of the complete run, with a sense delay of 2.25 ns, so a read of 1 takes 3.3 ns
vdd_characterised = 1.2;
t_clk_wl = 0.3;
t_row = 0.2;
t_rwl_rise = 0.08;
c_rbl = 45;
v_trip = 0.6;
i_read = 60;
i_keeper = 6;
t_sense = 2.25;
t_clk_rd = 0.4;
t_latch = 0.35;
t_out_hold = 0.6;
t_write = 1.0;
t_precharge = 1.5;
t_setup = 0.15;
t_hold = 0.1;
