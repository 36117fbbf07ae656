# vdc_ctrl

The test-mode controller is a three-bit shift register, a two-bit edge counter and a three-bit output register, all on sky130_fd_sc_hd cells powered from VOUT. TDI is shifted in on each rising TCK edge with the key bit first. On the fourth edge of a word the output register loads the three shifted bits together with the current TDI, but only if the key bit is 1. The fourth bit never needs a shift stage because it goes straight from TDI into the output register. TEST_EN low or EN low (ENL from vdc_inbuf) clears every flop asynchronously, so a partial word is dropped and the outputs go low.

| Bit | Sent | Output | Effect when 1 |
|---|---|---|---|
| 3 | first | key | word accepted |
| 2 | second | SINK_EN | 1 mA test sink on |
| 1 | third | BUF_EN | test buffer on |
| 0 | last | SEL | VFB on ATEST (0 selects VREF) |

For example, the tester sends 1, 0, 1, 1 to read VFB on ATEST, and 1, 0, 1, 0 to read VREF.

## Synthesis

scripts/synth_ctrl.sh runs Yosys on rtl/vdc_ctrl.sv with the tt 1.8 V Liberty file and writes build/vdc_ctrl.v and build/vdc_ctrl.sp. The SPICE netlist is written by a short Python step inside the script, which takes each cell's pin order from the kit's SPICE library and ties VPWR and VPB to VDDL and VGND and VNB to VSS. It stops on an assign statement, a constant connection, an unknown cell or an unconnected pin. The result is 15 cells: eight dfrtp_1 flops, three mux2_1 and one each of and2_0, nand3_1, xor2_1 and clkinv_1.

Yosys' `check -assert` first reported the outputs as undriven, because the mapped cells were unknown to it and so had no pin directions. Reading the Liberty file with `read_liberty -lib` before synthesis fixed this.

## Verification

The RTL passed a self-checking Icarus bench (iverilog -g2012, kept outside the repository) with 0 failures. It checks the outputs after reset, clocking while cleared, seven accepted words, one ignored word, that the outputs hold while a word is shifted, both clears and a dropped partial word. Four planted slips (load on the third edge, key ignored, bits reversed, EN clear removed) each made it fail.

benches/block/test_ctrl.sp simulates the gate-level netlist in ngspice at tt and 1.8 V, with TCK at 10 MHz and every input driven through 50 ohm with 1 ns edges. It sends 1011, 0110 (key 0), 1100, clears with TEST_EN, sends 1111 and then clears with EN. All nine checks passed. SEL stayed below 1.2 mV before the first word and above 1.799 V while it was held high. Changing one expected value made it report one failure. The bench needs build/vdc_ctrl.sp, so run the script first.

## Missed counter clear at the slow corner

The first sign-off run gave one test-mode error in the `function` bench at slow. After the fourth edge of the word 1, 1, 0, 0 the bit counter read 2 instead of 0, so the next word was framed two bits late and SINK_EN stayed on. The counter's high bit had kept its 1 while every other flop took its new value within the same nanosecond of the TCK edge.

The same netlist alone (ss, -40 C, VDDL at 1.82 V, TCK at 1.62 V, the function bench's four words) showed it with a 1 ns or coarser maximum step and trapezoidal integration, and it went away with a 0.1 ns step, with Gear integration, with reltol = 1e-4 and with trtol = 1. The netlist itself is therefore sound, and the miss came from the simulator's truncation error through the flop's internal transitions. Every bench that clocks the controller (`function`, `modes` and `atest`) now sets `.option trtol=1`. The hold margin of the routed controller will be judged by the flow.
