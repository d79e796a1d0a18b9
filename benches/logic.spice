* CONTROL LOGIC
* ctrl through d_cosim from a 4 MHz clock with 1 ns edges through 1 kOhm,
* reset released at 1 us. The deck drives range_sel and chop_en.
vclk clk_drive 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk clk_drive clk 1k
vrst rst_drive 0 pwl(0 0 1u 0 1.001u {vdd})
rrst rst_drive rst_n 1k
xctrl vdd 0 clk rst_n range_sel chop_en hi_on lo_off chop ctrl_cosim
.include benches/ctrl_cosim.spice
