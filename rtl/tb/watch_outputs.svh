// Output watchers for the logic testbenches
// Include after dut.svh, whose fail task they call.

  // Watch every output for an event without a change
  // Two assignments to one register at one edge end in Icarus as such an event, which an
  // edge-triggered testbench or model takes for a pulse.
`define WATCH_OUTPUT(signal) \
  logic [$bits(signal)-1:0] signal``_before = 'x; \
  always @(signal) begin \
    if (signal === signal``_before) fail(`"signal had an event without a change`"); \
    signal``_before = signal; \
  end

  `WATCH_OUTPUT(d)
  `WATCH_OUTPUT(done)
  `WATCH_OUTPUT(cmp_out)
  `WATCH_OUTPUT(track)
  `WATCH_OUTPUT(track_n)
  `WATCH_OUTPUT(sw_p)
  `WATCH_OUTPUT(sw_n)
  `WATCH_OUTPUT(clkc)
  `WATCH_OUTPUT(mode)
  `WATCH_OUTPUT(trim_word)
`undef WATCH_OUTPUT
