made-up bench without a Delay section
.param vdd=1.2
V1 a 0 {vdd}
R1 a 0 1k
.control
op
* ------------------------------------------------------------------------------
* Other
* ------------------------------------------------------------------------------
print v(a)
.endc
.end
