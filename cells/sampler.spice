* Liverail sampler

.include clkgen.spice
.include pump.spice
.include shifter.spice
.include core.spice
.include hold.spice

.subckt sampler VIN VOUT CLK VDD VSS
xclk CLK TRK TRKB HLD HLDB BGND PCK PCKB VDD VSS clkgen
xpump PCK PCKB VTAP VPUMP BOOT VDD VSS pump
xls TRK TRKB LSO LSOB VTAP VPUMP VDD VSS shifter
xcore VIN VOUT TRK HLDB BGND LSO LSOB VDD VSS core
xhold VOUT VSS hold
.ends sampler
