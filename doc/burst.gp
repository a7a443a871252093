# Burst at ANT, first one bit of the pattern
# gnuplot -e "data='FILE'; output='FILE.png'" doc/burst.gp
set terminal pngcairo size 640,360 font ",10"
set output output
set xlabel "time (ns)"
set ylabel "ANT (mV)"
set grid
set key off
set xrange [109.8:111.8]
plot data every ::1 using ($1*1e9):($5*1e3) with lines linewidth 1.5
