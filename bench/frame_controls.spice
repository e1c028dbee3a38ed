* free-running clock and a held start request, through 1 kOhm with 1 ns edges

vclk clk_source 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clk_source clk 1k
vstart start_source 0 pwl(0 0 {t_start} 0 {t_start+1n} {vdd} {t_stop} {vdd} {t_stop+1n} 0)
rstart start_source start 1k
