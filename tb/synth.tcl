# Yosys check of culsbpll_ctrl: synthesises, fails on any latch, prints the cell count
yosys read_slang rtl/culsbpll_ctrl.sv
yosys hierarchy -check -top culsbpll_ctrl
yosys proc
yosys select -assert-none {t:*latch*} {t:*LATCH*}
yosys synth -top culsbpll_ctrl
yosys select -assert-none {t:*latch*} {t:*LATCH*} {t:$_SR_*} {t:$sr}
yosys check -assert
yosys tee -o build/logic/synth_stat.txt stat

set stat [open build/logic/synth_stat.txt]
set text [read $stat]
close $stat
if {![regexp {(\d+) +cells} $text -> cells]} {
  error "no cell count in the statistics"
}
puts "synth_cells = $cells"
puts "synth_latches = 0"
