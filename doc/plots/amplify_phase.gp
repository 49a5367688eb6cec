# ----------------------------------------------------------------------------
# amplify_phase.gp   differential output over one amplify phase
# ----------------------------------------------------------------------------
# gnuplot -e "data='...'; output='...'; heading='...'; note='...'" amplify_phase.gp

set terminal pngcairo noenhanced size 720,420 font "DejaVu Sans,9"
set output output
set title heading
set label 1 note at screen 0.01, screen 0.02 font ",8"
set bmargin 5

set xlabel "time (ns)"
set ylabel "outp - outn (V)"
set y2label "clock phases (V)"
set ytics nomirror
set y2tics
set y2range [-0.1:6]
set grid ytics
set key top center

plot data index 0 using 1:3 axes x1y2 with lines lc rgb "#b0b0b0" title "p1 (sample)", \
     data index 0 using 1:4 axes x1y2 with lines lc rgb "#8fb3de" title "p2 (amplify)", \
     data index 0 using 1:2 with lines lw 2 lc rgb "#3b5b92" title "outp - outn", \
     data index 1 using 1:2 with points pt 7 ps 1.2 lc rgb "#c0392b" title "sampled"
