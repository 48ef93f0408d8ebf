The committed LEF of the LDO goes here. It is not written yet, see the row manlo:view:lef in signoff/pending.
