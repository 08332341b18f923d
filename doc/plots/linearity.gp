# ARG1 folder of linearity_CORNER.dat, ARG2 corners, ARG3 run, ARG4 picture
set terminal pngcairo noenhanced size 640,400 font "sans,10"
set output ARG4

colours = "#1f5fa8 #c0392b #2e8b57 #8e44ad"
file(corner) = sprintf("%s/linearity_%s.dat", ARG1, corner)

set title "Distortion of the Verilog-A model at 1 kHz"
set xlabel "Output amplitude (mV peak, differential)"
set ylabel "dB"
set grid xtics ytics lc rgb "#dddddd"
set key bottom right
set bmargin 5
set label 1 ARG3 at screen 0.01, 0.03 font ",8"
set label 2 "-36 dB" at graph 0.02, first -35
set label 3 "-42 dB" at graph 0.02, first -41

plot for [i = 1:words(ARG2)] file(word(ARG2, i)) using 1:2 with lines lw 2 \
         lc rgb word(colours, i) title sprintf("THD %s", word(ARG2, i)), \
     for [i = 1:words(ARG2)] file(word(ARG2, i)) using 1:3 with lines lw 1 dt 2 \
         lc rgb word(colours, i) title sprintf("HD3 %s", word(ARG2, i)), \
     -36 with lines lc rgb "#555555" notitle, \
     -42 with lines dt 3 lc rgb "#555555" notitle
