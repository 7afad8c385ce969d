* a bench deck's skeleton: the core alone when spd is high
.param vdd=3.3
.param dvdd=1.2
.param spd=0
.param fclk=100000000.0
.if ((spd > 0.5) || (fclk > 1.5e8))
xdut avdd dvdd 0 inp inn outp outn vcm iref cks cks_n spdb spdb_n prst prst_n ckout cunbiq_core
.else
xdut avdd dvdd 0 inp inn outp outn vcm iref clk spd rst_n ckout cunbiq
.endif
.end
