* the sequencer's outputs, timed as the sequencer makes them
* CLK_G runs from the first clock edge after twake, and SU_EN is high from its third edge for 16 periods
VCLKG CLKGS 0 pulse(0 {dvdd} {tclock} 2.5n 2.5n {4u-2.5n} 8u)
RCLKG CLKGS CLK_G 1k
VSUEN SUENS 0 pwl(0 0 {tclock+16u} 0 {tclock+16u+2.5n} {dvdd} {tclock+144u} {dvdd} {tclock+144u+2.5n} 0)
RSUEN SUENS SU_EN 1k
