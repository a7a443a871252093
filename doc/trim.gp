# Spectral peak against trim code at each process
# gnuplot -e "folder='DATA'; output='FILE.png'" doc/trim.gp
set terminal pngcairo size 640,360 font ",10"
set output output
set xlabel "TRIM[2:0]"
set ylabel "spectral peak at ANT (GHz)"
set grid
set key top left
set xrange [-0.5:7.5]
set xtics 1
set object 1 rectangle from graph 0, first 3.5 to graph 1, first 4.5 behind fillcolor rgb "#e8e8e8" fillstyle solid noborder
set arrow 1 from graph 0, first 4.0 to graph 1, first 4.0 nohead dashtype 2 linecolor rgb "gray40"
plot folder.'/trim_tt.dat' using 1:2 with linespoints linewidth 1.5 title "tt", \
     folder.'/trim_slow.dat' using 1:2 with linespoints linewidth 1.5 title "ss", \
     folder.'/trim_fast.dat' using 1:2 with linespoints linewidth 1.5 title "ff"
