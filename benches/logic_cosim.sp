sar_logic_io two conversion frames through d_cosim

.include $ROOT/spice/sar_logic_io.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tclk = {1/600k}

* supply
vddd vddd 0 {vdd}

* clock, rising edges at n*tclk
vclk clk_src 0 pulse(0 {vdd} {tclk} 2n 2n {tclk/2-2n} {tclk})
rclk clk_src clk 200

* reset released between the first two edges
vrst rst_src 0 pwl(0 0 {1.25*tclk} 0 {1.25*tclk+2n} {vdd})
rrst rst_src rst_n 1k

* sample pulses straddling r0 = 3 and 15 tclk
vsample sample_src 0 pwl(0 0 {2.5*tclk} 0 {2.5*tclk+2n} {vdd} {3.5*tclk} {vdd} {3.5*tclk+2n} 0
+ {14.5*tclk} 0 {14.5*tclk+2n} {vdd} {15.5*tclk} {vdd} {15.5*tclk+2n} 0)
rsample sample_src sample 200

* trim pins at code 22
rtrim0 trim0 0 10k
rtrim1 trim1 vddd 10k
rtrim2 trim2 vddd 10k
rtrim3 trim3 0 10k
rtrim4 trim4 vddd 10k

* comparator decisions
* Each decision k is set 100 ns after the falling edge that starts it and held through reset,
* as the SR latch holds it. The first frame gives 10110010101 (code 677), the second its
* complement (code 346).
vcmp cmp_src 0 pwl(0 0
+ {4.5*tclk+100n} 0 {4.5*tclk+105n} {vdd} {5.5*tclk+100n} {vdd} {5.5*tclk+105n} 0
+ {6.5*tclk+100n} 0 {6.5*tclk+105n} {vdd} {8.5*tclk+100n} {vdd} {8.5*tclk+105n} 0
+ {10.5*tclk+100n} 0 {10.5*tclk+105n} {vdd} {11.5*tclk+100n} {vdd} {11.5*tclk+105n} 0
+ {12.5*tclk+100n} 0 {12.5*tclk+105n} {vdd} {13.5*tclk+100n} {vdd} {13.5*tclk+105n} 0
+ {14.5*tclk+100n} 0 {14.5*tclk+105n} {vdd} {16.5*tclk+100n} {vdd} {16.5*tclk+105n} 0
+ {17.5*tclk+100n} 0 {17.5*tclk+105n} {vdd} {18.5*tclk+100n} {vdd} {18.5*tclk+105n} 0
+ {20.5*tclk+100n} 0 {20.5*tclk+105n} {vdd} {22.5*tclk+100n} {vdd} {22.5*tclk+105n} 0
+ {23.5*tclk+100n} 0 {23.5*tclk+105n} {vdd} {24.5*tclk+100n} {vdd} {24.5*tclk+105n} 0
+ {25.5*tclk+100n} 0 {25.5*tclk+105n} {vdd} {26.5*tclk+100n} {vdd} {26.5*tclk+105n} 0)
rcmp cmp_src cmp 1k

xlogic clk sample rst_n trim0 trim1 trim2 trim3 trim4 cmp
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 done cmpo track trackn
+ swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10
+ swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10
+ clkc mode tw0 tw1 tw2 tw3 tw4 tw5 tw6 tw7 tw8 vddd 0 sar_logic_io

* estimated loads of the next stages
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cd3 d3 0 10f
cd4 d4 0 10f
cd5 d5 0 10f
cd6 d6 0 10f
cd7 d7 0 10f
cd8 d8 0 10f
cd9 d9 0 10f
cdone done 0 10f
ccmpo cmpo 0 10f
ctrack track 0 30f
ctrackn trackn 0 30f
cswp1 swp1 0 40f
cswn1 swn1 0 40f
cswp2 swp2 0 20f
cswn2 swn2 0 20f
cswp3 swp3 0 15f
cswn3 swn3 0 15f
cswp4 swp4 0 8f
cswn4 swn4 0 8f
cswp5 swp5 0 5f
cswn5 swn5 0 5f
cswp6 swp6 0 5f
cswn6 swn6 0 5f
cswp7 swp7 0 3f
cswn7 swn7 0 3f
cswp8 swp8 0 3f
cswn8 swn8 0 3f
cswp9 swp9 0 3f
cswn9 swn9 0 3f
cswp10 swp10 0 3f
cswn10 swn10 0 3f
cclkc clkc 0 30f
cmode mode 0 5f
ctw0 tw0 0 3f
ctw1 tw1 0 3f
ctw2 tw2 0 3f
ctw3 tw3 0 3f
ctw4 tw4 0 3f
ctw5 tw5 0 3f
ctw6 tw6 0 3f
ctw7 tw7 0 3f
ctw8 tw8 0 3f

.tran 5n 48.4u

.control
set num_threads=1
save clk track trackn clkc mode done cmp cmpo vddd
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 tw0 tw1 tw2 tw3 tw4 tw5 tw6 tw7 tw8
+ swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10
+ swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10
run

* take the threshold from the supply
let period = 1/600k
let half = v(vddd)[0] / 2
let points = length(time)

* walk the waveforms in time order
* ngspice takes a bare > or < in a control line as a redirection, so the
* comparisons are written gt, lt, ge, eq and ne. An edge is dated by the first
* sample past mid-supply, except the clkc fall and the mode change, which are
* interpolated because they come from the same CLK edge. Within one step, clk
* and track are handled before clkc, and clkc before mode.
let clkc_first = 0
let clkc_second = 0
let clkc_while_track = 0
let clkc_rise_clk_high = 0
let done_pulses = 0
let done_rise = -1
let done_width_ns = -1
let mode_changes = 0
let mode_changes_clkc_high = 0
let mode_after_clkc_ns = 1e6
let mode_early = -1
let cmp_edges = 0
let cmpo_edges = 0
let cmp_change = -1
let cmpo_lag_ns = 0
let clk_rise = -1
let clk_fall = -1
let track_rise = -1
let track_fall = -1
let clkc_rise = -1
let clkc_fall = -1
let at_first = -1
let at_second = -1
let at_switches = -1
let at_track = -1
let after_track = -1
let before_ha = -1
let after_ha = -1
let level_clk = v(clk) gt half
let level_track = v(track) gt half
let level_clkc = v(clkc) gt half
let level_mode = v(mode) gt half
let level_done = v(done) gt half
let level_cmp = v(cmp) gt half
let level_cmpo = v(cmpo) gt half
let index = 1
while index lt points
  let now = time[index]
  let before = time[index - 1]

  if level_clk[index] ne level_clk[index - 1]
    if level_clk[index]
      let clk_rise = now
    else
      let clk_fall = now
    end
  end
  if level_track[index] ne level_track[index - 1]
    if level_track[index]
      let track_rise = now
    else
      let track_fall = now
    end
  end

  if level_clkc[index] and not level_clkc[index - 1]
    let clkc_rise = now
    if (now gt 3 * period) and (now lt 15 * period)
      let clkc_first = clkc_first + 1
    end
    if (now gt 15 * period) and (now lt 27 * period)
      let clkc_second = clkc_second + 1
    end
    if track_rise gt track_fall
      let clkc_while_track = clkc_while_track + 1
    end
    if clk_rise gt clk_fall
      let clkc_rise_clk_high = clkc_rise_clk_high + 1
    end
  end
  if level_clkc[index - 1] and not level_clkc[index]
    let low = v(clkc)[index - 1]
    let high = v(clkc)[index]
    let clkc_fall = before + (half - low) * (now - before) / (high - low)
    if mode_early gt 0
      let lag = (mode_early - clkc_fall) * 1e9
      if lag lt mode_after_clkc_ns
        let mode_after_clkc_ns = lag
      end
      let mode_early = -1
    end
  end

  if level_mode[index] ne level_mode[index - 1]
    let mode_changes = mode_changes + 1
    let low = v(mode)[index - 1]
    let high = v(mode)[index]
    let mode_time = before + (half - low) * (now - before) / (high - low)
    if clkc_rise gt clkc_fall
      let mode_changes_clkc_high = mode_changes_clkc_high + 1
      let mode_early = mode_time
    else
      let lag = (mode_time - clkc_fall) * 1e9
      if lag lt 0
        let mode_changes_clkc_high = mode_changes_clkc_high + 1
      end
      if lag lt mode_after_clkc_ns
        let mode_after_clkc_ns = lag
      end
    end
  end

  if level_done[index] and not level_done[index - 1]
    let done_pulses = done_pulses + 1
    let done_rise = now
  end
  if level_done[index - 1] and (not level_done[index]) and (done_width_ns lt 0)
    let done_width_ns = (now - done_rise) * 1e9
  end

  if level_cmp[index] ne level_cmp[index - 1]
    let cmp_edges = cmp_edges + 1
    let cmp_change = now
  end
  if level_cmpo[index] ne level_cmpo[index - 1]
    let cmpo_edges = cmpo_edges + 1
    let lag = (now - cmp_change) * 1e9
    if lag gt cmpo_lag_ns
      let cmpo_lag_ns = lag
    end
  end

  * mark the sampling instants
  if (before lt 15.5 * period) and (now ge 15.5 * period)
    let at_first = index
  end
  if (before lt 27.5 * period) and (now ge 27.5 * period)
    let at_second = index
  end
  if (before lt 14.8 * period) and (now ge 14.8 * period)
    let at_switches = index
  end
  if (before lt 3.5 * period) and (now ge 3.5 * period)
    let at_track = index
  end
  if (before lt 4.2 * period) and (now ge 4.2 * period)
    let after_track = index
  end
  if (before lt 8.8 * period) and (now ge 8.8 * period)
    let before_ha = index
  end
  if (before lt 9.2 * period) and (now ge 9.2 * period)
    let after_ha = index
  end
  let index = index + 1
end

* read the buses
let code_first = 0
let code_second = 0
let weight = 1
foreach node d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
  let code_first = code_first + weight * (v($node)[at_first] gt half)
  let code_second = code_second + weight * (v($node)[at_second] gt half)
  let weight = weight * 2
end
let trim_word = 0
let weight = 1
foreach node tw0 tw1 tw2 tw3 tw4 tw5 tw6 tw7 tw8
  let trim_word = trim_word + weight * (v($node)[at_first] gt half)
  let weight = weight * 2
end

* compare switch words before r12 with the first frame's decisions
let switch_errors = 0
let pattern = vector(10)
let pattern[0] = 1
let pattern[1] = 0
let pattern[2] = 1
let pattern[3] = 1
let pattern[4] = 0
let pattern[5] = 0
let pattern[6] = 1
let pattern[7] = 0
let pattern[8] = 1
let pattern[9] = 0
let position = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  let sw_p_level = v(swp$k)[at_switches] gt half
  let sw_n_level = v(swn$k)[at_switches] gt half
  if (sw_p_level ne pattern[position]) or (sw_n_level eq pattern[position])
    let switch_errors = switch_errors + 1
  end
  let position = position + 1
end

* check track and mode on either side of their edges
let level_errors = (v(track)[at_track] lt half) + (v(trackn)[at_track] gt half)
let level_errors = level_errors + (v(track)[after_track] gt half) + (v(trackn)[after_track] lt half)
let level_errors = level_errors + (v(mode)[before_ha] gt half) + (v(mode)[after_ha] lt half)

* total the departures from the expected sequence
* A logic image that fails to load leaves every output low with no error from
* ngspice, so this count, not the exit status, shows that the crossing worked.
let failures = abs(clkc_first - 11) + abs(clkc_second - 11) + clkc_while_track + clkc_rise_clk_high
let failures = failures + abs(mode_changes - 3) + mode_changes_clkc_high + (mode_after_clkc_ns lt 0)
let failures = failures + abs(done_pulses - 2) + (abs(done_width_ns - period * 1e9) gt 5)
let failures = failures + (code_first ne 677) + (code_second ne 346) + switch_errors + level_errors
let failures = failures + (cmp_edges ne 18) + (cmpo_edges ne cmp_edges) + (cmpo_lag_ns gt 5)

echo "clkc_pulses_first = $&clkc_first"
echo "clkc_pulses_second = $&clkc_second"
echo "clkc_while_track = $&clkc_while_track"
echo "clkc_rise_clk_high = $&clkc_rise_clk_high"
echo "mode_changes = $&mode_changes"
echo "mode_changes_clkc_high = $&mode_changes_clkc_high"
echo "mode_after_clkc_ns = $&mode_after_clkc_ns"
echo "done_pulses = $&done_pulses"
echo "done_width_ns = $&done_width_ns"
echo "code_first = $&code_first"
echo "code_second = $&code_second"
echo "switch_errors = $&switch_errors"
echo "level_errors = $&level_errors"
echo "cmp_edges = $&cmp_edges"
echo "cmpo_edges = $&cmpo_edges"
echo "cmpo_lag_ns = $&cmpo_lag_ns"
echo "trim_word = $&trim_word"
echo "failures = $&failures"
.endc

.end
