# ----------------------------------------------------------------------------
# thd_spectrum.gp   spectrum of the thd bench's output samples
# ----------------------------------------------------------------------------
# gnuplot -e "data='...'; output='...'; heading='...'; note='...'" thd_spectrum.gp

set terminal pngcairo noenhanced size 720,420 font "DejaVu Sans,9"
set output output
set title heading
set label 1 note at screen 0.01, screen 0.02 font ",8"
set bmargin 5

set xlabel "DFT bin (78.125 kHz a bin)"
set ylabel "level (dBc)"
set xrange [0:65]
set xtics 8
set grid ytics
set key top right horizontal
set yrange [:30]
set ytics -200,20,0

plot data index 0 using 1:2 with impulses lw 2 lc rgb "#3b5b92" title "fundamental and other bins", \
     data index 1 using 1:2 with impulses lw 2 lc rgb "#c0392b" title "harmonics 2 to 10", \
     data index 1 using 1:2:(sprintf("H%d", $3)) with labels offset 0,0.8 font ",8" notitle
