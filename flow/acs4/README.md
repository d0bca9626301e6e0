# acs4: one 4-bit add-compare-select step of domino cells

`acs4_domino.v` is written by `domino/blocks/acs.py` (`python -m domino.cli acs`); do not edit it. The Python reference
model (`acs.acs_step`) and its exhaustive cases (`tests/cases/acs4_cases.txt`, every one of the 2^14 input
combinations) come from the same module. `config.mk` is the OpenROAD-flow-scripts design config, run by
`domino/blocks/flow.py` (`make acs-flow`), next to the static baseline in `../acs4_static/`.

## The step

    S0 = PM0 + BM0,  S1 = PM1 + BM1     PM0, PM1: 4-bit path metrics; BM0, BM1: 3-bit branch metrics;
                                        5-bit sums, the carry kept, so no overflow can occur
    D  = 1 when S1 <= S0                the reference's tie rule: on equality S1 counts as the smaller
                                        (the equaliser thesis, section 4.2.6.1 "Linearer
                                        Komparator"); its linear comparator starts with C_in = 1 (Gl. 4.19)
    PM = S1 if D else S0                the 5-bit survivor metric; D is the decision bit

Normalising the metrics back into 4 bits across steps is not part of this slice.

## Structure (the reference's ACSU, line 1975, at 4 bits)

Two ripple-carry adders (half adder at bit 0, full adders at bits 1-2, a half adder of PM's bit 3 and the
carry), the linear comparator (LSB first: `dom_or2_1`/`dom_and2_1` at bit 0, `dom_cmp_1` above), and a
`dom_mux2_1` per bit. Cells used: dom_ao22_1 (XOR), dom_maj3_1 (carry), dom_and2_1, dom_or2_1, dom_cmp_1,
dom_mux2_1, dom_clkbuf_1; kit sg13g2_dfrbp_1 and sg13g2_inv_4.

## Clocking

- `clk` clocks every flip-flop (sg13g2_dfrbp_1) on its rising edge: 14 input flip-flops launch PM0, PM1, BM0,
  BM1; 6 output flip-flops capture PM and D.
- The domino clock is `clkd` (its own port, tied to `clk` outside the block) inverted (sg13g2_inv_4), buffered by one `dom_clkbuf_1` per 8 domino gates (the
  buffer's stated load). So the domino gates **precharge in the first half** of each cycle, while the
  inputs launched by the rising edge of `clk` change, and **evaluate in the second half**, when every input
  is stable: an input of a domino gate only rises during evaluate.
- **Monotonic signals**: every signal between domino gates is dual rail (true, complement), each rail rising
  at most once in evaluate. The flip-flops give both rails (Q, Q_N). XOR is two AO22 (x = a*bn + an*b,
  xn = a*b + an*bn); the carry's complement is the majority of the complements (majority is self-dual); the
  comparator's complement rail is `dom_cmp_1` on the swapped rails (not maj(a, not b, c) = maj(not a, b,
  not c)); the mux's select is the decision's two rails.
- **Capture**: the next rising edge of `clk` samples PM and D at the end of evaluate; the precharge it starts
  reaches the domino outputs only after the inverter, the clock buffer and the gates' CLK->Z fall delay.
  The same edge launches new inputs while the domino clock is still high for the inverter and buffer delay:
  a hold-like race of the flip-flops' clock-to-Q against that delay, to be checked by STA in the flow.
- Latency from the ports: two rising edges (input flip-flops, then output flip-flops).

## Every cell of the library

The 11 cells the slice itself does not use (the other drives and functions) sit around it in the same block:
each takes its inputs from the input flip-flops' true rails (`acs.extra_cells`, a different tap for each
cell), evaluates with the slice and is captured by its own flip-flop onto the `aux` port. Their expected values
for every case are in `tests/cases/acs4_aux_cases.txt` (written from the cells' specs) and are checked with
PM and D.

## Icarus

`acs.run_icarus` compiles the netlist with our `lib/retune_domino.v` (specify delays on, `-gspecify -Ttyp`)
and the kit's `sg13g2_stdcell.v` and `sg13g2_udp.v`, applies every case at a 10 ns clock and compares PM and D
two edges later; a mismatch prints the inputs.
