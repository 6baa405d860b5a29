* tdsense system harness

* The macro with its supplies and the controller in Icarus. A deck that includes this defines the
* model controller, the enable source and the sensor (its heater on hout and vssh, its midpoint on vcm),
* and joins the controller's decision input (decision) and the heater buffer's input (heat_drive) to
* their sources.

.param clk_period={1/3.68e6}

* Give every node 1 TOhm to ground: the whole macro's operating point with the sensor diodes is badly
* conditioned, and a small change in a block has tipped it into a singular matrix
.options rshunt=1e12

* Supplies with their package and grid resistance
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vheater_supply vddh_source 0 {vddh}
rheater_supply vddh_source vddh 0.25
vlogic vlogic 0 {vdd}
vground vss 0 0
vheater_ground vssh 0 0

* Clock and reset
* The controller acts on rising clock edges only, so the clock rises in 200 ps and falls over the
* rest of the period. A square clock delivered some rising edges 4 to 9 ns late after about 60 us,
* and its falling corners cost time points where nothing switches. The low plateau is 200 ps, because
* two breakpoints 1 ps apart restart every cycle at a 0.1 ps step. Reset is released after the first
* rise, near 372 ns.
vclk clk 0 pulse({vdd} 0 {100n+200p} {clk_period-400p} 200p 200p {clk_period})
vreset rst_n 0 pwl(0 0 500n 0 500.2n {vdd})

* Controller in Icarus, through bridges with explicit delays
.model to_digital adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)
abridge_in [clk rst_n enable decision] [clk_d rst_n_d enable_d bs_d] to_digital
acontroller [clk_d rst_n_d enable_d bs_d] [heat_d chop_d ph_d cmp_clk_d int_rst_d int_chop_d pd_d done_d] controller
abridge_out [heat_d chop_d ph_d cmp_clk_d int_rst_d int_chop_d pd_d done_d] [heat_c chop_c ph_c cmp_clk_c int_rst_c int_chop_c pd_c done] to_analog

* Kit buffers on their own supply, so that vsupply carries the macro's current alone
xbuffer_heat heat heat_drive vlogic vss sg13g2_buf_2
xbuffer_chop chop chop_c vlogic vss sg13g2_buf_2
xbuffer_ph ph ph_c vlogic vss sg13g2_buf_2
xbuffer_cmp_clk cmp_clk cmp_clk_c vlogic vss sg13g2_buf_2
xbuffer_int_rst int_rst int_rst_c vlogic vss sg13g2_buf_2
xbuffer_int_chop int_chop int_chop_c vlogic vss sg13g2_buf_2
xbuffer_pd pd pd_c vlogic vss sg13g2_buf_2

* Macro
xdut vdd vss vddh vssh iref pd heat chop ph cmp_clk int_rst int_chop etfp etfn vcm hout bs tdsense

* Reference current from a mirror on the counted supply
* Place it after the macro, so that the macro keeps the mismatch draws that it had.
.include reference.spice
xreference vdd_source iref reference
