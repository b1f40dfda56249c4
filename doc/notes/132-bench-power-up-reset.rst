Reset at power-up in the bench
==============================

In the first run the first case never locked, while the same case passed later in the run. rst_n
was declared with the value 0, which Icarus sets without an event, so no flip-flop saw a falling
reset edge at power-up. The clk domain came out of reset through its synchronizer with unknown
flip-flops, and the fb domain, which had no clock before en rose, never reset at all. The unknown
reference-lost flag then held the window start unknown.

Both the bench and the reset test now leave rst_n unknown at time zero and drive it low 1 ns later,
which gives every asynchronous reset its edge, as a power-up reset does.
