The sizing script of the LDO: `make sizing` prints its report, described in doc/sizing.md.
