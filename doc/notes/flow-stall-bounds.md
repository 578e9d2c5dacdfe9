# The stall bound of the controller's flow went negative through two outputs

In the first run of `flow/run.sh` every asynchronous input had a 2 ns `set_max_delay` from its port and an
input delay on the mean clock arrival of the built tree. The final report showed -5.82 ns of setup slack at
the slow corner on the path from `stall` to `lock`, for two reasons:
- `lock` also carries the output delay of the analog outputs (6.25 ns), and OpenSTA subtracts it from a
  `set_max_delay` that ends on a port, so the path was asked for -4.25 ns.
- With `-reference_pin`, the arrival at the input port starts at the tree's latency to that register
  (0.87 ns), which `-ignore_clock_latency` does not remove.

The asynchronous inputs now take their input delay on `clk_logic` itself, so the bound counts from the port,
and the path from `stall` to `lock` gets its 2 ns on top of the output delay.

The second run then showed -4.20 ns on `stall` to `reg_rdata[0]`. `lock` is also bit 0 of the status
register, which is read through the register mux without a clock, so the same subtraction applied there.
With 2 ns on top of that output delay too, the third run still missed by 0.18 ns, because the mux alone
(mux4 then mux2) takes 1.63 ns at the slow corner.

Fix: the chip reads this bit like any other register bit, so the path from `stall` to `reg_rdata[0]` gets
the read mux's budget of a register input, 12.5 - 4 - 4 = 4.5 ns inside the macro. The fourth run met every
bound, with 0.50 ns to spare on `stall` to `lock`.
