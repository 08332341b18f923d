# ARG1 folder of tuning_CORNER.dat, ARG2 corners, ARG3 run, ARG4 picture
set terminal pngcairo noenhanced size 640,560 font "sans,10"
set output ARG4

colours = "#1f5fa8 #c0392b #2e8b57 #8e44ad"
file(corner) = sprintf("%s/tuning_%s.dat", ARG1, corner)

set multiplot layout 2,1 title "Tuning of the Verilog-A model"
set grid xtics ytics lc rgb "#dddddd"
set key top left

# CORNER
set ylabel "Corner (kHz)"
set format x ""
set xlabel ""
set tmargin 2
set bmargin 1
plot for [i = 1:words(ARG2)] file(word(ARG2, i)) using 1:2 with lines lw 2 \
         lc rgb word(colours, i) title word(ARG2, i), \
     3 with lines dt 2 lc rgb "#888888" notitle, \
     6 with lines dt 2 lc rgb "#888888" notitle

# Q
set key off
set ylabel "Q"
set format x "%g"
set xlabel "vtune (V)"
set tmargin 1
set bmargin 5
set label 1 ARG3 at screen 0.01, 0.02 font ",8"
plot for [i = 1:words(ARG2)] file(word(ARG2, i)) using 1:3 with lines lw 2 \
         lc rgb word(colours, i) title word(ARG2, i), \
     0.6363 with lines dt 2 lc rgb "#888888" notitle, \
     0.7777 with lines dt 2 lc rgb "#888888" notitle
unset multiplot
