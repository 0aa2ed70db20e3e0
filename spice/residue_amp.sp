* Residue amplifier top level

.include sampler.sp
.include integrator.sp
.include cm_detect.sp
.include phase_generator.sp
.include gain_trim.sp

.subckt residue_amp inp inn vcm clk trim0 trim1 trim2 outp outn ready vdd vss

* The energy bench includes the same connections at its top level to probe each block's supply.
.include residue_amp_blocks.sp

.ends residue_amp
