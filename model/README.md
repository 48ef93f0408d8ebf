The Verilog-A model of the LDO goes here. It is not written yet, see the row manlo:view:verilog_a in signoff/pending.
