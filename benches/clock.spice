* The master clock CLK at DVDD: 100 ps edges, 50% duty, first rising edge at tclk/4.
vclk clk_s 0 pulse(0 {dvdd} {tclk/4} 100p 100p {tclk/2-100p} {tclk})
