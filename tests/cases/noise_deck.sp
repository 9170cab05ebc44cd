* small noise bench
.include ../cells/core.sp
Vdd vdd 0 5
Xsink sink_in iref en 0
+ column_sink
Xcore vdd 0 sel pd col core
Vsink col sink_in 0
Itest_m3 xcore.xpixel.src col dc 0 ac 0
Itest_sink sink_in xsink.drain dc 0 ac 0
.control
foreach test m3 sink
  alter itest_$test acmag = 1
end
.endc
.end
