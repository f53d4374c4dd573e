* Clock-to-output and comparator clock probe

.include $ROOT/spice/logic_timing.sp
Vpclk pclk_src 0 pwl(0 0 {tprobe} 0 {tprobe+tr} {on} {tprobe+1.25n} {on} {tprobe+1.25n+tr} 0)
Xpck1 pclk_buf pclk_src vddd 0 sg13g2_buf_2
Xpck2 pclk pclk_buf vddd 0 sg13g2_buf_8
Xpin pclk_in pclk vddd 0 sg13g2_buf_1
Apin [pclk_in] [pclk_dig] logic_in
Apout [pclk_dig] [pq_ramp] logic_out
Xpout pq pq_ramp vddd 0 sg13g2_buf_4
Xwpq pq 0 cparasitic c=10f
Xpcen pcen vddd vddd 0 sg13g2_buf_2
Xpcmp half half pclk pcen pq1 pqb1 pop pon pclkc vdda 0 comparator
Xwpclkc pclkc 0 cparasitic c=26f
