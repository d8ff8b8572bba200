source /work/main/benches/lib/bench.tcl
source /work/main/benches/lib/blocks.tcl
bench::setup
set result [blocks::oscillator_lane selected_2b {{11 0.25 2.7036131340240565e-10} {11 0.35 2.7036131340240565e-10} {11 0.45 2.7036131340240565e-10}}]
puts "blocks-result [list $result]"
puts "blocks-cpu [list $blocks::spent]"
