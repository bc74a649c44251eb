# Trim search: six logic levels between registers

## Cause

The first version of the search kept its step and code under test as binary counters and decided every register in one priority chain (trim_start, idle, unused state, decision, advance). Synthesised to kit cells, its deepest register input sat six cells behind a flip-flop (step decode, compare and the chain). At the slow corner a rising kit stage costs about 4 us and a flip-flop about two of them, so that path could not settle within 15.25 us.

## Fix

The step and the code under test became one-hot shift registers, and the decision was split across the read pipeline. The capture of the inverse read already folds in the result of the pattern read and the step condition, and a separate register marks the last decision, so a decision is an AND of four registers. Outputs that only matter while the search owns the array (we, din, code) ignore the decision and clear one cycle later through own. Cells with three or more PMOS in series are kept out of the mapping because the kit PMOS is hvt. The deepest register input is now three cells behind a flip-flop.

With registers built from kit NAND gates, whose clk-to-q at the slow corner takes most of the half period, even three cells were too many. Each register of the search now ands up to three terms in its own input gate, and each term is a register output of either polarity, an input, or one nand2, nand3 or nand4 of them. The compare of the read data is spread over three registered stages (capture, four groups of four bits, the word), and a decision takes one more stage, so a search whose code 0 passes ends 11 cycles after its start instead of 7.
