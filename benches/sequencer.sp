* 4 MHz clock, reset and wake from 1 kOhm sources through kit buffers on the chip's logic supply; the deck sets t_wake
* edges of 0.1 ns as from a logic driver, since on a 1 ns ramp ngspice took a 0.4 ns step through a buffer's
* threshold whose Newton iterate went to NaN at ff_hot and then started every shorter retry from it
vdigital vdd_dig 0 {vdd}
vclock clk_source 0 pulse(0 {vdd} 100n 0.1n 0.1n 124.9n 250n)
vreset rst_source 0 pwl(0 0 300n 0 300.1n {vdd})
vwake wake_source 0 pwl(0 0 {t_wake} 0 {t_wake+0.1n} {vdd})
rclock clk_source clk_drive 1k
rreset rst_source rst_drive 1k
rwake wake_source wake_drive 1k
xbclk clk clk_drive vdd_dig 0 sg13g2_buf_1
xbrst rst_n rst_drive vdd_dig 0 sg13g2_buf_1
xbwake wake wake_drive vdd_dig 0 sg13g2_buf_1
