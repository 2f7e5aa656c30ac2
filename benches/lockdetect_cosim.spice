* lock detector RTL in Icarus, behind kit buffers, for the transistor benches
.subckt lockdetect_cosim clkout ref fb rst_n lock ref_active vdd vss
xbclk clk_buf clkout vdd vss sg13g2_buf_1
xbref ref_buf ref vdd vss sg13g2_buf_1
xbfb fb_buf fb vdd vss sg13g2_buf_1

* bridges switch at half the supply; their default 1 ns delays are set to 1 ps
abridge [clk_buf rst_n ref_buf fb_buf] [d_clk d_rst_n d_ref d_fb] to_logic
adetect [d_clk d_rst_n d_ref d_fb] [d_lock d_ref_active] lockdetect
aflag [d_lock d_ref_active] [lock ref_active] to_analog
xblock lock_buf lock vdd vss sg13g2_buf_1
.ends lockdetect_cosim

.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
.model lockdetect d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/lockdetect.vvp"])
