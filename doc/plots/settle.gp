# settle bench plots
# Call with gnuplot -e "run='RUN_FOLDER'; out='doc/plots'" doc/plots/settle.gp

set terminal pngcairo size 720,420 font "sans,10"
set datafile columnheaders
set grid

# differential output and enhancer currents over the two full-scale samples
set output out.'/settle_tt.png'
set multiplot layout 2,1
set title 'Full-scale samples at tt (extracted core)'
set ylabel 'OUTP - OUTN (V)'
set xrange [280:600]
unset xlabel
plot run.'/settle.txt' using ($1*1e9):2 with lines lw 2 title 'differential output'
unset title
set xlabel 'time (ns)'
set ylabel 'current (mA)'
plot run.'/settle.txt' using ($1*1e9):($4*1e3) with lines title 'push (VDDX)', \
     '' using ($1*1e9):($5*1e3) with lines title 'pull (VSSX)'
unset multiplot

# folding nodes through the same samples
set output out.'/folding_tt.png'
set title 'Folding nodes at tt (extracted core)'
set ylabel 'voltage (V)'
set xrange [280:600]
plot run.'/settle_nodes.txt' using ($1*1e9):2 with lines title 'FP', \
     '' using ($1*1e9):3 with lines title 'FN'
