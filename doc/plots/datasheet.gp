# datasheet plots
# Call with gnuplot -e "data='build/plots'; out='doc/plots'" doc/plots/datasheet.gp

set terminal pngcairo size 720,420 font "sans,10"
set grid

# differential loop gain at tt
set output out.'/loop_tt.png'
set multiplot layout 2,1
set title 'Differential loop gain at tt, amplification phase (extracted core)'
set logscale x
set format x '10^{%L}'
set xrange [1e3:1e9]
set ylabel 'gain (dB)'
unset xlabel
plot data.'/loop.dat' using 1:2 with lines lw 2 notitle
unset title
set xlabel 'frequency (Hz)'
set ylabel 'phase (deg)'
plot data.'/loop.dat' using 1:3 with lines lw 2 notitle
unset multiplot

# amplification-phase noise density, worst noise corner
reset
set terminal pngcairo size 720,360 font "sans,10"
set output out.'/noise_ff_hot.png'
set grid
set title 'Output noise density over the gain of two, p2, ff, 125 C, 1.62 V (extracted core, .noise)'
set logscale xy
set format x '10^{%L}'
set xrange [1e3:1e10]
set xlabel 'frequency (Hz)'
set ylabel 'density (nV/rtHz)'
plot data.'/noise.dat' using 1:2 with lines lw 2 notitle

# quiescent current against trim code
reset
set terminal pngcairo size 720,360 font "sans,10"
set output out.'/trim_tt.png'
set grid
set title 'Quiescent supply current against trim code at tt, 27 C, 1.8 V'
set xlabel 'trim code'
set ylabel 'current (uA)'
set xrange [-0.5:15.5]
set xtics 1
set key top left
plot data.'/trim.dat' using 1:2 with linespoints title 'IREF 8 uA', \
     '' using 1:3 with linespoints title 'IREF 10 uA', \
     '' using 1:4 with linespoints title 'IREF 12 uA'
