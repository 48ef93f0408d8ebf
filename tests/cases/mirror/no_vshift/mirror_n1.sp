* mirror_n1 bench with no vcas offset source
vsupply vdd 0 {vdd}
.end
