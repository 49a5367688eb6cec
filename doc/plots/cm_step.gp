# ----------------------------------------------------------------------------
# cm_step.gp   output common mode after a step on ref
# ----------------------------------------------------------------------------
# gnuplot -e "data='...'; output='...'; heading='...'; note='...'" cm_step.gp

set terminal pngcairo noenhanced size 720,420 font "DejaVu Sans,9"
set output output
set title heading
set label 1 note at screen 0.01, screen 0.02 font ",8"
set bmargin 5

set xlabel "time (us)"
set ylabel "output common mode less ref (mV)"
set grid ytics
set key bottom right

plot data using 1:2 with lines lc rgb "#a8b8d8" title "as simulated", \
     data using 1:3 with lines lw 2 lc rgb "#3b5b92" title "clock ripple removed"
