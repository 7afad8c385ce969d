clkctl_sp: synthesized clkctl on the kit's standard cells, reset, fast mode, SPD high and low
* The netlist is built from rtl/clkctl.sv by `make clkctl`. signoff supplies the models, the kit's
* sg13g2_* cells and the parameters dvdd and fclk, whose .param lines replace the defaults below.
* Times are in master-clock periods tclk = 1/fclk (10 ns at 100 MHz): reset to 5.25 tclk (released between
* CLK edges), fast mode, SPD high at 40.25 tclk, low at 100.25 tclk, end at 120 tclk. CKS is low
* from the start (held in reset), so its k-th rise and k-th fall pair up and the fast figures count
* edges from t = 0.

.param dvdd=1.2
.param fclk=100e6
.include $ROOT/build/clkctl/clkctl.spice

Vdvdd dvdd 0 {dvdd}

* CLK, RST_N and SPD: 50 ohm sources with 100 ps edges
Vclk  clk_s  0 PULSE(0 {dvdd} 0 100p 100p {0.5/fclk-100p} {1/fclk})
Rclk  clk_s  clk 50
Vrst  rst_s  0 PWL(0 0 {5.25/fclk} 0 {5.25/fclk+100p} {dvdd})
Rrst  rst_s  rst_n 50
Vspd  spd_s  0 PWL(0 0 {40.25/fclk} 0 {40.25/fclk+100p} {dvdd} {100.25/fclk} {dvdd} {100.25/fclk+100p} 0)
Rspd  spd_s  spd 50

Xdut dvdd 0 clk rst_n spd cks cks_n spdb spdb_n prst prst_n clkctl

* each output: 20 fF (the level shifter's input and its wire), kit cparasitic
XC1 cks    0 cparasitic c=20f
XC2 cks_n  0 cparasitic c=20f
XC3 spdb   0 cparasitic c=20f
XC4 spdb_n 0 cparasitic c=20f
XC5 prst   0 cparasitic c=20f
XC6 prst_n 0 cparasitic c=20f

.save v(clk) v(rst_n) v(spd) v(cks) v(cks_n) v(spdb) v(prst) i(vdvdd)
.tran 20p {120/fclk}

* fast mode: rises 4 to 9 (5 whole periods), duty from rise 5 to fall 5
.meas tran tr4  WHEN v(cks)={dvdd/2} RISE=4
.meas tran tr9  WHEN v(cks)={dvdd/2} RISE=9
.meas tran tr5  WHEN v(cks)={dvdd/2} RISE=5
.meas tran tf5  WHEN v(cks)={dvdd/2} FALL=5
.meas tran cks_period_fast_ns param='(tr9-tr4)/5*1e9'
.meas tran cks_duty_fast      param='(tf5-tr5)/((tr9-tr4)/5)'
* the pair at the level shifter's input: CKS_N crossing minus CKS crossing, both edges
.meas tran tn5f WHEN v(cks_n)={dvdd/2} FALL=5
.meas tran tn5r WHEN v(cks_n)={dvdd/2} RISE=5
.meas tran cks_skew_rise_ps param='(tn5f-tr5)*1e12'
.meas tran cks_skew_fall_ps param='(tn5r-tf5)*1e12'

* slow mode (steady from about 52 tclk): two whole periods from the first rise after 64 tclk
.meas tran ts1  WHEN v(cks)={dvdd/2} RISE=1 TD={64/fclk}
.meas tran ts3  WHEN v(cks)={dvdd/2} RISE=3 TD={64/fclk}
.meas tran cks_period_slow_ns param='(ts3-ts1)/2*1e9'

* PRST fall after RST_N rise (PRST is 1 from the start)
.meas tran trst  WHEN v(rst_n)={dvdd/2} RISE=1
.meas tran tprst WHEN v(prst)={dvdd/2} FALL=1
.meas tran prst_release_ns param='(tprst-trst)*1e9'

* SPDB after SPD (the order is checked in tb/clkctl_tb.sv; these are the latencies)
.meas tran tspd_r  WHEN v(spd)={dvdd/2} RISE=1
.meas tran tspd_f  WHEN v(spd)={dvdd/2} FALL=1
.meas tran tspdb_r WHEN v(spdb)={dvdd/2} RISE=1
.meas tran tspdb_f WHEN v(spdb)={dvdd/2} FALL=1
.meas tran spdb_rise_after_spd_ns param='(tspdb_r-tspd_r)*1e9'
.meas tran spdb_fall_after_spd_ns param='(tspdb_f-tspd_f)*1e9'

* DVDD power over whole periods: fast 16-36 tclk (10 periods), slow 64-96 tclk (4 periods)
.meas tran ifast AVG i(vdvdd) FROM={16/fclk} TO={36/fclk}
.meas tran islow AVG i(vdvdd) FROM={64/fclk} TO={96/fclk}
.meas tran p_logic_mw      param='-ifast*dvdd*1e3'
.meas tran p_logic_slow_mw param='-islow*dvdd*1e3'

.end
