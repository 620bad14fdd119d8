* Lobira bench logic pins: controller supply, 1 MHz clock and the shortest window

vddd vddd 0 {vdd}

vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k
cclk clk 0 10f
vwin window_src 0 0
rwin0 window_src window0 1k
rwin1 window_src window1 1k
