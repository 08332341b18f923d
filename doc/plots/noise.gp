# ARG1 data, ARG2 run, ARG3 picture
set terminal pngcairo size 640,400 font "sans,10"
set output ARG3

set title "Output noise density of outp - outn, 6 kHz setting, held circuit (.noise)"
set xlabel "Frequency (Hz)"
set ylabel "Noise density (V/sqrt(Hz))"
set logscale xy
set xrange [10:10000]
set format x "%g"
set format y "10^{%L}"
set grid xtics ytics mxtics mytics lc rgb "#dddddd"
set key off
set bmargin 5
set label 1 ARG2 at screen 0.01, 0.03 font ",8" noenhanced

plot ARG1 using 1:2 with lines lw 2 lc rgb "#1f5fa8"
