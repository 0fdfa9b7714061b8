* The cells of bench seqflow