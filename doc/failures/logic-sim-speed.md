# Logic closed loop: first harness too slow for the temperature ramp

The first closed loop of sdo_ctrl around the plant took 170 µs a reference
cycle, so one 825,000-cycle temperature ramp took 2.5 minutes of CPU. Three
causes were found by profiling:

- cocotb's Clock picked its Python implementation, which wakes Python at every
  edge of ref_clk. We ask for the GPI implementation (`impl="gpi"`).
- Python was woken once a cycle to write that cycle's fb edges. The harness now
  writes up to 64 cycles of edges at once into one wide vector that a Verilog
  task plays out, and cuts a batch short only when an output of the logic
  changes.
- The Gray-to-binary conversion in `sdo_fb_counter` was an `always_comb` loop
  that read its own output, so Icarus re-ran it several times on every change
  and it cost about 15 µs an fb edge. It is now one continuous assignment of
  reduction XORs, which synthesises to the same gates.

The plant's inner step was also rewritten to solve each stretch of constant
pump current once, finding a terminal count inside the stretch instead of
splitting it. A ramp now takes 70 to 90 s of CPU, of which Icarus simulating
the RTL alone is about 22 µs a cycle.
