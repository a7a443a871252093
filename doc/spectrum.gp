# Spectrum of one burst at each corner, with the band
# gnuplot -e "folder='DATA'; output='FILE.png'" doc/spectrum.gp
set terminal pngcairo size 640,360 font ",10"
set output output
set xlabel "frequency (GHz)"
set ylabel "level under the typical peak (dB)"
set grid
set key top right
set xrange [0:10]
set yrange [-40:5]
set object 1 rectangle from 3.5, graph 0 to 4.5, graph 1 behind fillcolor rgb "#e8e8e8" fillstyle solid noborder
set arrow 1 from graph 0, first -10 to graph 1, first -10 nohead dashtype 2 linecolor rgb "gray40"
plot folder.'/spectrum_tt.dat' using 1:2 with lines linewidth 1.5 title "typical", \
     folder.'/spectrum_slow.dat' using 1:2 with lines linewidth 1.5 title "slow", \
     folder.'/spectrum_fast.dat' using 1:2 with lines linewidth 1.5 title "fast"
