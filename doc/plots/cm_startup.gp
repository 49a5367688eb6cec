# ----------------------------------------------------------------------------
# cm_startup.gp   output common mode from enable and from release
# ----------------------------------------------------------------------------
# gnuplot -e "data='...'; output='...'; heading='...'; note='...'; ref=0.9" cm_startup.gp

set terminal pngcairo noenhanced size 720,420 font "DejaVu Sans,9"
set output output
set title heading
set label 1 note at screen 0.01, screen 0.02 font ",8"
set bmargin 5

set xlabel "time from en rising or release (us)"
set ylabel "output common mode (V)"
set xrange [-1:10]
set grid ytics
set key bottom right

plot data index 0 using 1:2 with lines lw 2 lc rgb "#3b5b92" title "supply ramp, from en rising", \
     data index 1 using 1:2 with lines lw 2 lc rgb "#c0392b" title "outputs held low, from release", \
     ref with lines dt 2 lc rgb "#606060" title sprintf("ref, %.3f V", ref)
