# ARG1 data, ARG2 run, ARG3 picture
set terminal pngcairo noenhanced size 640,400 font "sans,10"
set output ARG3

set title "Settling from enable, 6 kHz setting, 2.5 uA on both inputs"
set xlabel "Time (us)"
set ylabel "outp, outn (V)"
set y2label "outp - outn (mV)"
set ytics nomirror
set y2tics
set grid xtics ytics lc rgb "#dddddd"
set autoscale xfix
set key right center
set bmargin 5
set label 1 ARG2 at screen 0.01, 0.03 font ",8"

plot ARG1 using 1:2 with lines lw 2 lc rgb "#1f5fa8" title "outp", \
     ARG1 using 1:3 with lines lw 2 lc rgb "#c0392b" dt 2 title "outn", \
     ARG1 using 1:4 axes x1y2 with lines lw 1 lc rgb "#2e8b57" title "outp - outn"
