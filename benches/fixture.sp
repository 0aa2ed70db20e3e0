* Residue amplifier fixture
.include ../spice/residue_amp.sp
.include drivers.sp

xdut inp inn vcm clk trim0 trim1 trim2 outp outn ready vdd 0 residue_amp
