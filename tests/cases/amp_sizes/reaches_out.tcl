# A design that reads another file, which the check's safe interpreter must refuse
set design [source sizing/design.tcl]
