source /work/main/benches/lib/bench.tcl
source /work/main/benches/lib/blocks.tcl
bench::setup
set result [blocks::oscillator_lane selected_2a {{22 0.25 4.1224031007766326e-10} {22 0.35 4.1224031007766326e-10} {22 0.45 4.1224031007766326e-10}}]
puts "blocks-result [list $result]"
puts "blocks-cpu [list $blocks::spent]"
