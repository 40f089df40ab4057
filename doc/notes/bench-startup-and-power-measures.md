# Start-up and power measures read nothing, then a false miss

The first full run printed no cm_settle_us and no power_mw. In startup.sp ngspice took each
`>` inside a `let` as an output redirection, and tone.sp averaged v(vdd) without saving it.
Fix: the comparisons are written gt, le and lt, and tone.sp saves v(vdd).

The start-up bench then read 99 us (never settled) at every corner, because the switch and
transfer edges kick each output's common mode by up to 35 mV for about a nanosecond (tone at
tt: 33 mV at the edges, 2.2 mV at the phase ends). Fix: only the last 2 ns before each clock
edge count, the settled values the next stage samples; it now reads 0.07 to 0.09 us.
