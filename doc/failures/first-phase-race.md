# A wake-up that began with phase 2

One tt conversion record with a 0.6 V input began with a whole phase 2 at 21.5 us instead of
a phase 1 at 25.4 us. fresh was cleared by that phase 2, so latch_reset let go in the first
phase 1 and the first decision was taken on zero input. The record decoded 576.0 mV, 24 mV
off (signoff sim conversion at tt, with rshunt = 1e12 in the deck, which moved the wake-up
by a fraction of a nanosecond).

Cause: with the preset timer, pdh falls and ready rises at a time that has nothing to do
with the clock, here about 0.1 us after the falling clock edge at 21.48 us, and ready_sync
can change at the edge itself. In the enable flip-flop clk_int lags clk_int_b by one
inverter, so for that moment both halves are transparent and ready passes straight to
enable just after the falling edge, where phase 2 is requested.

Fix: a latch (started) that the first phase 1 sets and pd clears is a fourth input of the
phase 2 request, so no phase 2 can come before a phase 1, wherever ready lands.
