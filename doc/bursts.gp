# Burst at ANT, first one bit of the pattern at each corner
# gnuplot -e "folder='DATA'; output='FILE.png'" doc/bursts.gp
set terminal pngcairo size 640,360 font ",10"
set output output
set xlabel "time from the burst's start (ns)"
set ylabel "ANT (mV)"
set grid
set key top right
plot folder.'/burst_tt.dat' using 1:2 with lines linewidth 1.5 title "typical", \
     folder.'/burst_slow.dat' using 1:2 with lines linewidth 1.5 title "slow", \
     folder.'/burst_fast.dat' using 1:2 with lines linewidth 1.5 title "fast"
