Sequencer start-up in d_cosim

.param tclk=1u trelease=2.55u

vsupply vdd 0 {vdd}

* clock and power-good release
vclk clk_source 0 pulse(0 {vdd} 0.5u 1n 1n {tclk/2-1n} {tclk})
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
rrst rst_source rst_n 1k

* sequencer in Icarus
aclk [clk rst_n] [clk_d rst_n_d] input_bridge
.model input_bridge adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=50p fall_delay=50p

aseq [clk_d rst_n_d] [bias_en_d reset_d cmfb_init_d ready_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer.vvp"]

aout [bias_en_d reset_d cmfb_init_d ready_d] [bias_en reset cmfb_init ready] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* powerctl gate inputs
cbias bias_en 0 5f
creset reset 0 5f
ccmfb cmfb_init 0 5f
cready ready 0 5f

.control
save clk rst_n bias_en reset cmfb_init ready vdd
tran 5n 20u

let half = 0.5 * v(vdd)[0]
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_bias when v(bias_en)=$&half rise=1
meas tran t_reset when v(reset)=$&half fall=1
meas tran t_cmfb_on when v(cmfb_init)=$&half rise=1
meas tran t_cmfb_off when v(cmfb_init)=$&half fall=1
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_first when v(clk)=$&half rise=1 from=$&t_release

* rising clk edges after the release, the first one counted as 1
let period = 1u
let ready_us = (t_ready - t_release) * 1e6
let bias_en_cycle = floor((t_bias - t_first) / period + 0.5) + 1
let reset_cycle = floor((t_reset - t_first) / period + 0.5) + 1
let cmfb_on_cycle = floor((t_cmfb_on - t_first) / period + 0.5) + 1
let cmfb_off_cycle = floor((t_cmfb_off - t_first) / period + 0.5) + 1
let ready_cycle = floor((t_ready - t_first) / period + 0.5) + 1

echo "ready_us = $&ready_us"
echo "bias_en_cycle = $&bias_en_cycle"
echo "reset_cycle = $&reset_cycle"
echo "cmfb_on_cycle = $&cmfb_on_cycle"
echo "cmfb_off_cycle = $&cmfb_off_cycle"
echo "ready_cycle = $&ready_cycle"
.endc

.end
