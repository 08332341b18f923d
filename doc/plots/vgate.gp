# ARG1 data, ARG2 run, ARG3 picture
set terminal pngcairo noenhanced size 640,400 font "sans,10"
set output ARG3

set title "Doubler start-up from enable, vgate at both tuning ends"
set xlabel "Time (us)"
set ylabel "vgate (V)"
set grid xtics ytics lc rgb "#dddddd"
set autoscale xfix
set key bottom right
set bmargin 5
set label 1 ARG2 at screen 0.01, 0.03 font ",8"

plot ARG1 using 1:2 with lines lw 2 lc rgb "#1f5fa8" title "vtune = 0", \
     ARG1 using 1:3 with lines lw 2 lc rgb "#c0392b" title "vtune = VDD"
