The sizing script of the LDO goes here. It is not written yet, see the row manlo:check:sizing in signoff/pending.
