* Lobira bench logic pins: controller supply, 1 MHz clock, the shortest window and MODE
* Needs the parameter mode.

vddd vddd 0 {vdd}

vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_src clk 1k
cclk clk 0 10f
vwin window_src 0 0
rwin0 window_src window0 1k
rwin1 window_src window1 1k

vmode0 mode0_src 0 {vdd*(floor(mode)-2*floor(mode/2))}
vmode1 mode1_src 0 {vdd*(floor(mode/2)-2*floor(mode/4))}
rmode0 mode0_src mode0 1k
rmode1 mode1_src mode1 1k
