yosys -import

set liberty $::env(STDCELL_LIB)
set out $::env(SYNTH_OUT)

# Cells that abc and dfflibmap must never pick. The delay gates stay only
# where the RTL instantiates them, and latches, scan, tristate and clock-gate
# cells have no place in this port.
set avoid {
  sg13g2_dlygate* sg13g2_fill* sg13g2_decap* sg13g2_antennanp sg13g2_sighold
  sg13g2_tiehi sg13g2_tielo sg13g2_dlh* sg13g2_dll* sg13g2_sdf* sg13g2_ebufn*
  sg13g2_einvn* sg13g2_lgcp* sg13g2_slgcp* sg13g2_buf_16 sg13g2_inv_16
}
set dont_use {}
foreach cell $avoid { lappend dont_use -dont_use $cell }

# read
read_liberty -lib $liberty
read_slang rtl/tap_ctrl.sv --top tap_ctrl
hierarchy -check -top tap_ctrl

# map
synth -top tap_ctrl -flatten
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets
opt_clean -purge
yosys rename -enumerate -pattern cell_% t:*
check -assert
stat -liberty $liberty

# write
write_verilog -noattr -noexpr -nohex -nodec $out/tap_ctrl.v
