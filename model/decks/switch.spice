On-resistance of the sampling switch with the core's own gate drive

.include {header}
{switch}

* Terminals set for each input level in turn
vin vin 0 dc 0
vout vout 0 dc 0
vgate g 0 dc 0
vbody body 0 dc 0

.control
{sweep}
.endc
.end
