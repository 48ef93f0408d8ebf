The CACE datasheet source and its testbenches go here. They are not written yet, see the row manlo:view:datasheet in signoff/pending.
