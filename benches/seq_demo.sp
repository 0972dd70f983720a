seq_demo: the wake sequencer in both forms, kit cells at transistor level and d_cosim, at one corner
* Runs, side by side and from the same kind of drive:
*   xcells  wake_seq        the synthesised kit cells at transistor level (build/spice/wake_seq.spice)
*   xcosim  wake_seq_cosim  the RTL in Icarus through d_cosim, outputs through kit buf_2 cells
* Each gets its own 32 MHz clock through 50 ohm with 200 ps edges, en rising at 10 ns and bias_ok at
* 50 ns (logic sources through 50 ohm), and a load of 20 fF on pre and ready (estimate of the core's
* pre input: one kit inverter and the preset transmission gate). bias_ok rises 3.1 ns after a clock
* edge, near the latest phase (the synchroniser then waits almost a full period).
* Prints, in ns from en's rising edge (vdd/2 crossings): pre_fall_ns and ready_rise_ns of each form,
* and the larger difference between the forms, which must be under a clock period (31.25 ns).
* Build first: make logic (the vvp, the synthesised netlist and its SPICE).

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/spice/wake_seq.spice
.include $ROOT/spice/wake_seq_cosim.spice

vsup vdd 0 {vdd}

* ---- the transistor-level form ----
vclk_c  clk_s_c  0 pulse(0 {vdd} 15.625n 200p 200p 15.425n 31.25n)
rclk_c  clk_s_c  clk_c  50
ven_c   en_s_c   0 pwl(0 0 10n 0 10.2n {vdd})
ren_c   en_s_c   en_c   50
vbok_c  bok_s_c  0 pwl(0 0 50n 0 50.2n {vdd})
rbok_c  bok_s_c  bok_c  50
xcells  clk_c en_c bok_c pre_c ready_c vdd 0 wake_seq
cpre_c  pre_c   0 20f
crdy_c  ready_c 0 20f

* ---- the d_cosim form ----
vclk_v  clk_s_v  0 pulse(0 {vdd} 15.625n 200p 200p 15.425n 31.25n)
rclk_v  clk_s_v  clk_v  50
ven_v   en_s_v   0 pwl(0 0 10n 0 10.2n {vdd})
ren_v   en_s_v   en_v   50
vbok_v  bok_s_v  0 pwl(0 0 50n 0 50.2n {vdd})
rbok_v  bok_s_v  bok_v  50
xcosim  clk_v en_v bok_v pre_v ready_v vdd 0 wake_seq_cosim
cpre_v  pre_v   0 20f
crdy_v  ready_v 0 20f

.control
set num_threads=1
save en_c en_v pre_c ready_c pre_v ready_v vdd
tran 20p 320n
let vh = v(vdd)[0] / 2
meas tran t_en_c   when v(en_c)=vh    rise=1
meas tran t_pre_c  when v(pre_c)=vh   fall=1
meas tran t_rdy_c  when v(ready_c)=vh rise=1
meas tran t_en_v   when v(en_v)=vh    rise=1
meas tran t_pre_v  when v(pre_v)=vh   fall=1
meas tran t_rdy_v  when v(ready_v)=vh rise=1
let cells_pre_fall_ns   = (t_pre_c - t_en_c) * 1e9
let cells_ready_rise_ns = (t_rdy_c - t_en_c) * 1e9
let cosim_pre_fall_ns   = (t_pre_v - t_en_v) * 1e9
let cosim_ready_rise_ns = (t_rdy_v - t_en_v) * 1e9
let d_pre = abs(cells_pre_fall_ns - cosim_pre_fall_ns)
let d_rdy = abs(cells_ready_rise_ns - cosim_ready_rise_ns)
let form_diff_ns = d_pre
if d_rdy > d_pre
  let form_diff_ns = d_rdy
end
print cells_pre_fall_ns cells_ready_rise_ns cosim_pre_fall_ns cosim_ready_rise_ns form_diff_ns
.endc
.end
