set liberty $::env(LIBERTY)
set out $::env(OUT)

yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv
yosys hierarchy -check -top sequencer
yosys synth -top sequencer -flatten

# name each flop after its output
yosys rename -wire -suffix _reg {t:$_*DFF*}

# the flow keeps sg13g2_dfrbp_2 out of its cell set
yosys dfflibmap -liberty $liberty -dont_use sg13g2_dfrbp_2
yosys opt_clean
yosys abc -liberty $liberty -dont_use sg13g2_dfrbp_2
yosys opt_clean -purge
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets -ports
yosys opt_clean -purge

yosys check -assert
yosys tee -o $out/sequencer_cells.txt stat -liberty $liberty
yosys write_verilog -noattr $out/sequencer_gates.v
yosys write_json $out/sequencer.json
