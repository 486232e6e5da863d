# Dividers and reference buffer

The feedback path runs from ring 2's divider_tap through div2_tspc and div456 to the PFD's fb input. ref_buffer brings ref_clk to the PFD's ref input with the same delay at the typical corner, so that the PFD compares ring and reference edges where they really are.

## div2_tspc

A nine-transistor TSPC flop with its output fed back to its input toggles on every rising edge of clk. Two inverters buffer the dynamic output into the div456 clock net, about 30 fF. The toggle never holds a high output across a clock edge, so the TSPC output dip described below does not arise here.

## div456

The counter is a three-bit shift register q1 q2 q3 with the next state

    d1 = not( q2 (r1b + n1) + q3 (r1 + r0) )

where n1 is not q1 and r1, r0 are the loaded ratio bits.

| ratio1 ratio0 | Ratio | States of one fb cycle |
|---|---|---|
| 00 | 4 | 011 001 100 110 |
| 01 | 5 | 011 001 000 100 110 |
| 10 | 6 | 111 011 001 000 100 110 |

Every state outside these cycles joins them within two clocks in each mode, including the two states 010 and 101 that would trap a plain Johnson counter. Pin code 11 is not used and divides by 6.

The ratio register takes the pins on the clock edge that leaves 100, and keeps its value on every other edge through a multiplexer in its first TSPC stage. fb rises with q3 one clock later. Both states that a ratio adds (111 and 000) are decided after that load within the same fb cycle, so a cycle never mixes two ratios. In lock the ratio pins change just after a reference edge and the next load comes one clock before the next one, so the register samples pins that have been still for more than 15 ns.

The two counter flops and the ratio flops are TSPC. Their outputs dip at a clock edge when they stay high, but only logic that settles before the next edge sees that. The third flop, which gives fb, is a C2MOS flop with its own clock inverter, and its output has no such dip.

## ref_buffer

An input inverter, four delay inverters and an output inverter. Each delay inverter has two short devices in series on each side (w=0.84, l=0.15), so the buffer is built like the TSPC and C2MOS flops of the feedback path and follows them in supply and temperature. Long-channel delay inverters, the first cut, drifted from the feedback path by -72 and +42 ps at the crossings of ss, -40 °C and ff, 125 °C, both at 1.71 V. The stacked stages hold the difference within -15.5 to +18.6 ps over the corners and crossings.

## Bench

`benches/div/run_div.py --corner NAME` runs the decks in `benches/div/` and prints `div.NAME = VALUE` lines. `make div-typical`, `div-slow`, `div-fast` and `div-corners` run it from `benches/div.mk`.

| Deck | What it drives |
|---|---|
| feedback.cir | a pulse with 150 ps edges into divider_tap, then div2_tspc and div456 with the top level's wire loads (20 fF on the tap output, 5 fF on the div2_tspc output) and 20 fF on fb |
| div456.cir | div456 from an inverter of div2_tspc's output size, ratio pins from logic inverters with a change at a set time |
| div456_start.cir | div456 from every state of q1 q2 q3, with the ratio register holding the opposite of the pins |
| ref_buffer.cir | ref_buffer from a 1 kΩ source with 200 ps edges into 10 fF of PFD and 5 fF of wire |

| Figure | Meaning |
|---|---|
| div2_ratio_F | clk edges in every div2_tspc output cycle at a ring frequency of F MHz, or 0 if any cycle differs from 2 |
| div456_ratioN_F | div456 clock edges in every fb cycle at a clock of F MHz from div2_tspc, or 0 if any differs from N |
| div456_alone_ratioN_F | the same with div456 driven alone, at its clock for each operating point |
| change_AtoB_lock, _late | ratio change 1 ns after an fb edge, and half a clock before the load; 1 when every cycle is A then B, switching at the first fb edge after the change |
| startup_ratioN_clocks | worst over the eight forced states of clocks before the first of the correct cycles |
| delay_div2_ps, delay_div456_ps | clk to div2_tspc output and div456 clock to fb, rising edges at half vdd, 600 MHz ring |
| delay_feedback_ps, delay_ref_ps | their sum, and ref_clk to ref for rising edges |
| power_div2_uw, power_div456_uw, power_ref_uw | supply power of each block, 600 MHz ring and ratio 6, or 50 MHz reference |
| tap_rise_ps | 10 to 90 % rise of the tap output into div2_tspc |

## Results

From `python3 benches/div/run_div.py --corner NAME` at each corner. Every division, ratio change and start-up check passed at all three corners (`div.failures = 0`). The ref_buffer rows are from `run_div.py --only path` after the stacked delay stages went in; the dividers did not change. `--top-mhz` sets the ring frequency of the counting check (1040 MHz unless given), which the crossings run sets to 1.3 times the top band at each crossing.

| Figure | typical | slow | fast |
|---|---|---|---|
| div2_tspc clk to out, ps | 251.6 | 329.4 | 197.5 |
| div456 clk to fb, ps | 298.6 | 393.3 | 235.0 |
| Feedback path, ps | 550.2 | 722.7 | 432.5 |
| ref_buffer ref_clk to ref, ps | 555.3 | 714.7 | 436.0 |
| ref less feedback, ps | 5.1 | -8.0 | 3.5 |
| Start-up, worst clocks for ratios 4, 5, 6 | 6, 8, 6 | 8, 8, 6 | 6, 6, 6 |
| div2_tspc power at a 600 MHz ring, µW | 58.0 | 53.5 | 63.1 |
| div456 power at ratio 6, µW | 33.6 | 31.7 | 36.1 |
| ref_buffer power at 50 MHz, µW | 8.9 | 8.2 | 9.7 |
| Tap output rise, 10 to 90 %, ps | 205 | 234 | 187 |

The ratio changes gave 5 5 6 6, 6 6 4 4 and 4 4 4 6 6 at every corner, both 1 ns after an fb edge and half a clock before the load. The tap output rises in about 200 ps rather than 100 ps because the top level puts a 20 fF wire on it, and the divider works with that edge.
