# txpll_ctrl constraints

current_design txpll_ctrl

# fb and its strobes
# fb runs at 50 MHz in lock, high for 4 to 6 ck2 cycles of a count of 8 to 12. It is
# declared with the shortest high time (4 of 9 cycles at N = 18, 8.889 ns) and the
# shortest low time (10 ns at N = 16 and 24), so neither half cycle is longer here
# than in lock at any ratio. early and late are placed one ck2 cycle at N = 24
# (1.667 ns) from fb, which is the shortest time from fb to late and from early to fb.
# The sample taken on late reaches the fall of fb in as little as 6.667 ns (N = 18),
# against 7.222 ns with late at 1.667 ns, so that pair carries the difference as
# uncertainty.
set fb_high   8.889
set fb_low    10.0
set ck2_short 1.667
set ck2_long  2.5
set late_to_fall_uncertainty 0.556

# Time the band search when search_fb_mhz is set
# The search runs fb above its lock rate. The ring then holds its rate while the count
# may be anything from 8 to 12, so every ck2 cycle has the same length and a count of 8
# at the fastest fb gives both the shortest high and the shortest low time (4 cycles
# each). The strobes stay one ck2 cycle from fb, and late reaches the fall of fb after
# exactly 3 cycles at every count, so that pair needs no uncertainty. Scaling the lock
# waveform instead would keep its mix of ratios, which only applies with fb at 50 MHz.
# The crossings and the fb outputs follow the shorter period and ck2 cycle, and the
# 1 ns bound on upreq and dnreq stays as it is.
if {[info exists ::search_fb_mhz]} {
  set ck2_short [expr {1000.0 / (8 * $::search_fb_mhz)}]
  set ck2_long  $ck2_short
  set fb_high   [expr {4 * $ck2_short}]
  set fb_low    [expr {4 * $ck2_short}]
  set late_to_fall_uncertainty 0.0
}

set fb_period [expr {$fb_high + $fb_low}]
create_clock -name fb -period $fb_period -waveform [list 0 $fb_high] [get_ports fb]

# early and late come from the same counter as fb, so they are clocks of their own
# that are synchronous to fb
set early_rise [expr {$fb_period - $ck2_short}]
create_clock -name early -period $fb_period \
    -waveform [list $early_rise [expr {$early_rise + $fb_high}]] [get_ports early]
create_clock -name late -period $fb_period \
    -waveform [list $ck2_short [expr {$ck2_short + $fb_high}]] [get_ports late]
set_clock_uncertainty -from [get_clocks late] -to [get_clocks fb] \
    -setup $late_to_fall_uncertainty

# Register port
create_clock -name refclk -period 20.0 [get_ports refclk]

# Derate both ways by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# Drive and load the pins
set clock_ports [get_ports {fb early late refclk}]
set data_inputs [get_ports {rst_n en upreq dnreq host_write host_addr[*] host_wdata[*]}]
set analog_outputs [get_ports {band[*] ratio[*] preset pump_en limit}]
set status_outputs [get_ports {lock lor cal_fail}]
set host_outputs [get_ports {host_rdata[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 $clock_ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $data_inputs
set_load 0.03 [all_outputs]

# Time the host port on refclk
# The register block is reset by rst_n with no synchroniser of its own, so the host
# must release rst_n on refclk and it is timed as a refclk input. en only reaches the
# fb reset synchroniser, which takes it asynchronously.
set host_inputs [get_ports {rst_n en host_write host_addr[*] host_wdata[*]}]
set_input_delay  -clock refclk -max 4.0 $host_inputs
set_input_delay  -clock refclk -min 0.0 $host_inputs
set_output_delay -clock refclk -max 4.0 $host_outputs
set_output_delay -clock refclk -min 0.0 $host_outputs

# Settle the fb outputs before the next reference edge
# A reference edge can lead fb by up to one ck2 cycle in lock (2.5 ns at N = 16), and
# the pump, detector and counter must see their controls settled by then. The status
# flags get the same budget.
set_output_delay -clock fb -max $ck2_long [concat $analog_outputs $status_outputs]
set_output_delay -clock fb -min 0.0 [concat $analog_outputs $status_outputs]

# Bound the detector's raw requests
# upreq and dnreq move with the phase error, so every flop that samples them
# (on early, late and both edges of fb) takes them asynchronously. The bound keeps the
# sampling point of the lock window within 1 ns of its strobe. The zero input delay on
# fb only makes them start timed paths, because the bound replaces every check from them.
set_input_delay -clock fb 0.0 [get_ports {upreq dnreq}]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports {upreq dnreq}]
set_false_path -hold -from [get_ports {upreq dnreq}]

# Bound the crossings between fb and refclk
# Every crossing is a two-flop synchroniser or a bus held still by the snapshot
# handshake, so one fb period is enough for each.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks refclk] -to [get_clocks fb]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks refclk]
set_false_path -hold -from [get_clocks refclk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks refclk]
