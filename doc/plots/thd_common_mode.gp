# ----------------------------------------------------------------------------
# thd_common_mode.gp   sampled common mode of the thd bench
# ----------------------------------------------------------------------------
# gnuplot -e "data='...'; output='...'; heading='...'; note='...'" thd_common_mode.gp

set terminal pngcairo noenhanced size 720,420 font "DejaVu Sans,9"
set output output
set title heading
set label 1 note at screen 0.01, screen 0.02 font ",8"
set bmargin 5

set xlabel "sampling instant"
set ylabel "(outp + outn)/2 - ref (mV)"
set y2label "outp - outn (V)"
set xrange [0:129]
set xtics 16
set ytics nomirror
set y2tics
set grid ytics
set key top right

plot data using 1:2 with linespoints pt 7 ps 0.5 lc rgb "#3b5b92" title "common mode less ref", \
     data using 1:3 axes x1y2 with lines lc rgb "#b0b0b0" title "outp - outn"
