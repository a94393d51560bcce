// Node and plate constants of pithue_seq, written by scripts/seq_params.tcl from the nodes testbench at tt (make seq-params).
`define PITHUE_SEQ_BOTTOM_PLATE 1515
`define PITHUE_SEQ_NODE_LOWER 1819
`define PITHUE_SEQ_NODE_UPPER 935
