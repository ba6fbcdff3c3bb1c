model test deck without vref
Vvin vsrc 0 {vdd}
.end
