model test deck: a title, a vref default and a body
.param vref=1.2
Vvin vsrc 0 {vdd}
.end
