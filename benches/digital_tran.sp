lira-edge digital blocks: thermo_decoder, deserialiser and word_divider on a PRBS7 symbol stream

.param sel1_on=0 sel0_on=0 start1=0 start0=0

* SUPPLIES
* The blocks have their own source so that their current can be read apart
* from the drivers and the truth-table decoder.
vsupply vdd 0 {vdd}
vdrive drive 0 {vdd}

* LAUNCH
* Comparator output buffer with 50 ps edges, rising every 2 ns and falling at
* 0.625 + 0.25 * symbol ns. The sense source reads the charge that the blocks
* take from launch.
vlaunch_in launch_in 0 pwl(
+ 0n {vdd} 0.975n {vdd} 1.025n 0 1.6n 0 1.65n {vdd} 2.975n {vdd}
+ 3.025n 0 3.6n 0 3.65n {vdd} 4.975n {vdd} 5.025n 0 5.6n 0
+ 5.65n {vdd} 6.975n {vdd} 7.025n 0 8.1n 0 8.15n {vdd} 8.975n {vdd}
+ 9.025n 0 9.6n 0 9.65n {vdd} 10.975n {vdd} 11.025n 0 11.6n 0
+ 11.65n {vdd} 12.975n {vdd} 13.025n 0 14.35n 0 14.4n {vdd} 14.975n {vdd}
+ 15.025n 0 15.6n 0 15.65n {vdd} 16.975n {vdd} 17.025n 0 17.6n 0
+ 17.65n {vdd} 18.975n {vdd} 19.025n 0 20.1n 0 20.15n {vdd} 20.975n {vdd}
+ 21.025n 0 22.1n 0 22.15n {vdd} 22.975n {vdd} 23.025n 0 23.6n 0
+ 23.65n {vdd} 24.975n {vdd} 25.025n 0 26.35n 0 26.4n {vdd} 26.975n {vdd}
+ 27.025n 0 28.35n 0 28.4n {vdd} 28.975n {vdd} 29.025n 0 29.6n 0
+ 29.65n {vdd} 30.975n {vdd} 31.025n 0 32.1n 0 32.15n {vdd} 32.975n {vdd}
+ 33.025n 0 33.6n 0 33.65n {vdd} 34.975n {vdd} 35.025n 0 36.1n 0
+ 36.15n {vdd} 36.975n {vdd} 37.025n 0 38.35n 0 38.4n {vdd} 38.975n {vdd}
+ 39.025n 0 39.6n 0 39.65n {vdd} 40.975n {vdd} 41.025n 0 42.35n 0
+ 42.4n {vdd} 42.975n {vdd} 43.025n 0 44.1n 0 44.15n {vdd} 44.975n {vdd}
+ 45.025n 0 46.1n 0 46.15n {vdd} 46.975n {vdd} 47.025n 0 48.1n 0
+ 48.15n {vdd} 48.975n {vdd} 49.025n 0 49.85n 0 49.9n {vdd} 50.975n {vdd}
+ 51.025n 0 52.35n 0 52.4n {vdd} 52.975n {vdd} 53.025n 0 54.35n 0
+ 54.4n {vdd} 54.975n {vdd} 55.025n 0 55.85n 0 55.9n {vdd} 56.975n {vdd}
+ 57.025n 0 57.6n 0 57.65n {vdd} 58.975n {vdd} 59.025n 0 59.6n 0
+ 59.65n {vdd} 60.975n {vdd} 61.025n 0 62.35n 0 62.4n {vdd} 62.975n {vdd}
+ 63.025n 0 64.1n 0 64.15n {vdd} 64.975n {vdd} 65.025n 0 65.6n 0
+ 65.65n {vdd} 66.975n {vdd} 67.025n 0 68.1n 0 68.15n {vdd} 68.975n {vdd}
+ 69.025n 0 69.85n 0 69.9n {vdd} 70.975n {vdd} 71.025n 0 71.6n 0
+ 71.65n {vdd} 72.975n {vdd} 73.025n 0 74.35n 0 74.4n {vdd} 74.975n {vdd}
+ 75.025n 0 75.85n 0 75.9n {vdd} 76.975n {vdd} 77.025n 0 78.1n 0
+ 78.15n {vdd} 78.975n {vdd} 79.025n 0 80.1n 0 80.15n {vdd} 80.975n {vdd}
+ 81.025n 0 82.35n 0 82.4n {vdd} 82.975n {vdd} 83.025n 0 83.85n 0
+ 83.9n {vdd} 84.975n {vdd} 85.025n 0 86.35n 0 86.4n {vdd} 86.975n {vdd}
+ 87.025n 0 88.1n 0 88.15n {vdd} 88.975n {vdd} 89.025n 0 90.35n 0
+ 90.4n {vdd} 90.975n {vdd} 91.025n 0 91.6n 0 91.65n {vdd} 92.975n {vdd}
+ 93.025n 0 93.85n 0 93.9n {vdd} 94.975n {vdd} 95.025n 0 96.1n 0
+ 96.15n {vdd} 96.975n {vdd} 97.025n 0 98.1n 0 98.15n {vdd} 98.975n {vdd}
+ 99.025n 0 99.85n 0 99.9n {vdd} 100.975n {vdd} 101.025n 0 101.85n 0
+ 101.9n {vdd} 102.975n {vdd} 103.025n 0 104.35n 0 104.4n {vdd} 104.975n {vdd}
+ 105.025n 0 105.85n 0 105.9n {vdd} 106.975n {vdd} 107.025n 0 108.35n 0
+ 108.4n {vdd} 108.975n {vdd} 109.025n 0 109.6n 0 109.65n {vdd} 110.975n {vdd}
+ 111.025n 0 112.35n 0 112.4n {vdd} 112.975n {vdd} 113.025n 0 113.6n 0
+ 113.65n {vdd} 114.975n {vdd} 115.025n 0 116.1n 0 116.15n {vdd} 116.975n {vdd}
+ 117.025n 0 118.1n 0 118.15n {vdd} 118.975n {vdd} 119.025n 0 120.1n 0
+ 120.15n {vdd} 120.975n {vdd} 121.025n 0 122.35n 0 122.4n {vdd} 122.975n {vdd}
+ 123.025n 0 124.35n 0 124.4n {vdd} 124.975n {vdd} 125.025n 0 126.35n 0
+ 126.4n {vdd} 126.975n {vdd} 127.025n 0 128.1n 0 128.15n {vdd} 128.975n {vdd}
+ 129.025n 0 129.6n 0 129.65n {vdd} 130.975n {vdd} 131.025n 0 131.6n 0
+ 131.65n {vdd} 132.975n {vdd} 133.025n 0 133.85n 0 133.9n {vdd} 134.975n {vdd}
+ 135.025n 0 135.6n 0 135.65n {vdd} 136.975n {vdd} 137.025n 0 137.6n 0
+ 137.65n {vdd} 138.975n {vdd} 139.025n 0 139.85n 0 139.9n {vdd} 140.975n {vdd}
+ 141.025n 0 142.1n 0 142.15n {vdd} 142.975n {vdd} 143.025n 0 143.6n 0
+ 143.65n {vdd} 144.975n {vdd} 145.025n 0 145.85n 0 145.9n {vdd} 146.975n {vdd}
+ 147.025n 0 147.85n 0 147.9n {vdd} 148.975n {vdd} 149.025n 0 149.6n 0
+ 149.65n {vdd} 150.975n {vdd} 151.025n 0 151.85n 0 151.9n {vdd} 152.975n {vdd}
+ 153.025n 0 154.35n 0 154.4n {vdd} 154.975n {vdd} 155.025n 0 156.1n 0
+ 156.15n {vdd} 156.975n {vdd} 157.025n 0 157.85n 0 157.9n {vdd} 158.975n {vdd}
+ 159.025n 0 159.6n 0 159.65n {vdd} 160.975n {vdd} 161.025n 0 161.85n 0
+ 161.9n {vdd} 162.975n {vdd} 163.025n 0 163.85n 0 163.9n {vdd} 164.975n {vdd}
+ 165.025n 0 166.1n 0 166.15n {vdd} 166.975n {vdd} 167.025n 0 167.85n 0
+ 167.9n {vdd} 168.975n {vdd} 169.025n 0 170.35n 0 170.4n {vdd} 170.975n {vdd}
+ 171.025n 0 171.85n 0 171.9n {vdd} 172.975n {vdd} 173.025n 0 173.85n 0
+ 173.9n {vdd} 174.975n {vdd} 175.025n 0 175.6n 0 175.65n {vdd} 176.975n {vdd}
+ 177.025n 0 178.35n 0 178.4n {vdd} 178.975n {vdd} 179.025n 0 180.35n 0
+ 180.4n {vdd} 180.975n {vdd} 181.025n 0 182.1n 0 182.15n {vdd} 182.975n {vdd}
+ 183.025n 0 184.1n 0 184.15n {vdd} 184.975n {vdd} 185.025n 0 185.6n 0
+ 185.65n {vdd} 186.975n {vdd} 187.025n 0 187.85n 0 187.9n {vdd} 188.975n {vdd}
+ 189.025n 0 190.35n 0 190.4n {vdd} 190.975n {vdd} 191.025n 0 191.6n 0
+ 191.65n {vdd} 192.975n {vdd} 193.025n 0 193.85n 0 193.9n {vdd} 194.975n {vdd}
+ 195.025n 0 195.6n 0 195.65n {vdd} 196.975n {vdd} 197.025n 0 198.1n 0
+ 198.15n {vdd} 198.975n {vdd} 199.025n 0 199.85n 0 199.9n {vdd} 200.975n {vdd}
+ 201.025n 0 202.1n 0 202.15n {vdd} 202.975n {vdd} 203.025n 0 204.35n 0
+ 204.4n {vdd} 204.975n {vdd} 205.025n 0 205.85n 0 205.9n {vdd} 206.975n {vdd}
+ 207.025n 0 207.85n 0 207.9n {vdd} 208.975n {vdd} 209.025n 0 210.1n 0
+ 210.15n {vdd} 210.975n {vdd} 211.025n 0 212.35n 0 212.4n {vdd} 212.975n {vdd}
+ 213.025n 0 214.35n 0 214.4n {vdd} 214.975n {vdd} 215.025n 0 215.85n 0
+ 215.9n {vdd} 216.975n {vdd} 217.025n 0 218.1n 0 218.15n {vdd} 218.975n {vdd}
+ 219.025n 0 219.6n 0 219.65n {vdd} 220.975n {vdd} 221.025n 0 222.35n 0
+ 222.4n {vdd} 222.975n {vdd} 223.025n 0 223.85n 0 223.9n {vdd} 224.975n {vdd}
+ 225.025n 0 225.6n 0 225.65n {vdd} 226.975n {vdd} 227.025n 0 228.1n 0
+ 228.15n {vdd} 228.975n {vdd} 229.025n 0 230.35n 0 230.4n {vdd} 230.975n {vdd}
+ 231.025n 0 232.1n 0 232.15n {vdd} 232.975n {vdd} 233.025n 0 234.35n 0
+ 234.4n {vdd} 234.975n {vdd} 235.025n 0 236.1n 0 236.15n {vdd} 236.975n {vdd}
+ 237.025n 0 237.85n 0 237.9n {vdd} 238.975n {vdd} 239.025n 0 240.1n 0
+ 240.15n {vdd} 240.975n {vdd} 241.025n 0 241.85n 0 241.9n {vdd} 242.975n {vdd}
+ 243.025n 0 243.85n 0 243.9n {vdd} 244.975n {vdd} 245.025n 0 245.85n 0
+ 245.9n {vdd} 246.975n {vdd} 247.025n 0 247.85n 0 247.9n {vdd} 248.975n {vdd}
+ 249.025n 0 250.35n 0 250.4n {vdd} 250.975n {vdd} 251.025n 0 252.35n 0
+ 252.4n {vdd} 252.975n {vdd} 253.025n 0 254.35n 0 254.4n {vdd} 254.975n {vdd}
+ 255.025n 0 255.6n 0 255.65n {vdd}
+ )
xlaunch_n launch_drive launch_in 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlaunch_p launch_drive launch_in drive drive sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
vlaunch_sense launch_drive launch 0
cwire_launch launch 0 10f

* delay-line inputs of the three tap slices
xline1_n line1 launch_drive 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xline1_p line1 launch_drive drive drive sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xline2_n line2 launch_drive 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xline2_p line2 launch_drive drive drive sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xline3_n line3 launch_drive 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xline3_p line3 launch_drive drive drive sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
cline1 line1 0 5f
cline2 line2 0 5f
cline3 line3 0 5f

* LATCH OUTPUTS
* Thermometer code of each symbol, changing 0.15 ns after taps at 0.75, 1.0
* and 1.25 ns, each from a minimum gate as the SR latch is.
vt1_in t1_in 0 pwl(
+ 0n {vdd} 7.875n {vdd} 7.925n 0 9.875n 0 9.925n {vdd} 13.875n {vdd}
+ 13.925n 0 15.875n 0 15.925n {vdd} 19.875n {vdd} 19.925n 0 23.875n 0
+ 23.925n {vdd} 25.875n {vdd} 25.925n 0 29.875n 0 29.925n {vdd} 31.875n {vdd}
+ 31.925n 0 33.875n 0 33.925n {vdd} 35.875n {vdd} 35.925n 0 39.875n 0
+ 39.925n {vdd} 41.875n {vdd} 41.925n 0 57.875n 0 57.925n {vdd} 61.875n {vdd}
+ 61.925n 0 65.875n 0 65.925n {vdd} 67.875n {vdd} 67.925n 0 71.875n 0
+ 71.925n {vdd} 73.875n {vdd} 73.925n 0 91.875n 0 91.925n {vdd} 93.875n {vdd}
+ 93.925n 0 109.875n 0 109.925n {vdd} 111.875n {vdd} 111.925n 0 113.875n 0
+ 113.925n {vdd} 115.875n {vdd} 115.925n 0 129.875n 0 129.925n {vdd} 133.875n {vdd}
+ 133.925n 0 135.875n 0 135.925n {vdd} 139.875n {vdd} 139.925n 0 143.875n 0
+ 143.925n {vdd} 145.875n {vdd} 145.925n 0 149.875n 0 149.925n {vdd} 151.875n {vdd}
+ 151.925n 0 159.875n 0 159.925n {vdd} 161.875n {vdd} 161.925n 0 175.875n 0
+ 175.925n {vdd} 177.875n {vdd} 177.925n 0 185.875n 0 185.925n {vdd} 187.875n {vdd}
+ 187.925n 0 191.875n 0 191.925n {vdd} 193.875n {vdd} 193.925n 0 195.875n 0
+ 195.925n {vdd} 197.875n {vdd} 197.925n 0 219.875n 0 219.925n {vdd} 221.875n {vdd}
+ 221.925n 0 225.875n 0 225.925n {vdd} 227.875n {vdd} 227.925n 0 255.875n 0
+ 255.925n {vdd}
+ )
vt2_in t2_in 0 pwl(
+ 0n {vdd} 8.125n {vdd} 8.175n 0 10.125n 0 10.175n {vdd} 14.125n {vdd}
+ 14.175n 0 16.125n 0 16.175n {vdd} 20.125n {vdd} 20.175n 0 24.125n 0
+ 24.175n {vdd} 26.125n {vdd} 26.175n 0 30.125n 0 30.175n {vdd} 32.125n {vdd}
+ 32.175n 0 34.125n 0 34.175n {vdd} 36.125n {vdd} 36.175n 0 40.125n 0
+ 40.175n {vdd} 42.125n {vdd} 42.175n 0 50.125n 0 50.175n {vdd} 52.125n {vdd}
+ 52.175n 0 56.125n 0 56.175n {vdd} 62.125n {vdd} 62.175n 0 66.125n 0
+ 66.175n {vdd} 68.125n {vdd} 68.175n 0 70.125n 0 70.175n {vdd} 74.125n {vdd}
+ 74.175n 0 76.125n 0 76.175n {vdd} 78.125n {vdd} 78.175n 0 84.125n 0
+ 84.175n {vdd} 86.125n {vdd} 86.175n 0 92.125n 0 92.175n {vdd} 96.125n {vdd}
+ 96.175n 0 100.125n 0 100.175n {vdd} 104.125n {vdd} 104.175n 0 106.125n 0
+ 106.175n {vdd} 108.125n {vdd} 108.175n 0 110.125n 0 110.175n {vdd} 112.125n {vdd}
+ 112.175n 0 114.125n 0 114.175n {vdd} 116.125n {vdd} 116.175n 0 130.125n 0
+ 130.175n {vdd} 142.125n {vdd} 142.175n 0 144.125n 0 144.175n {vdd} 154.125n {vdd}
+ 154.175n 0 158.125n 0 158.175n {vdd} 166.125n {vdd} 166.175n 0 168.125n 0
+ 168.175n {vdd} 170.125n {vdd} 170.175n 0 172.125n 0 172.175n {vdd} 178.125n {vdd}
+ 178.175n 0 186.125n 0 186.175n {vdd} 190.125n {vdd} 190.175n 0 192.125n 0
+ 192.175n {vdd} 198.125n {vdd} 198.175n 0 200.125n 0 200.175n {vdd} 202.125n {vdd}
+ 202.175n 0 206.125n 0 206.175n {vdd} 210.125n {vdd} 210.175n 0 216.125n 0
+ 216.175n {vdd} 218.125n {vdd} 218.175n 0 220.125n 0 220.175n {vdd} 222.125n {vdd}
+ 222.175n 0 224.125n 0 224.175n {vdd} 228.125n {vdd} 228.175n 0 238.125n 0
+ 238.175n {vdd} 240.125n {vdd} 240.175n 0 242.125n 0 242.175n {vdd} 250.125n {vdd}
+ 250.175n 0 256.125n 0 256.175n {vdd}
+ )
vt3_in t3_in 0 pwl(
+ 0n {vdd} 14.375n {vdd} 14.425n 0 16.375n 0 16.425n {vdd} 26.375n {vdd}
+ 26.425n 0 30.375n 0 30.425n {vdd} 38.375n {vdd} 38.425n 0 40.375n 0
+ 40.425n {vdd} 42.375n {vdd} 42.425n 0 44.375n 0 44.425n {vdd} 52.375n {vdd}
+ 52.425n 0 56.375n 0 56.425n {vdd} 62.375n {vdd} 62.425n 0 64.375n 0
+ 64.425n {vdd} 74.375n {vdd} 74.425n 0 76.375n 0 76.425n {vdd} 82.375n {vdd}
+ 82.425n 0 84.375n 0 84.425n {vdd} 86.375n {vdd} 86.425n 0 88.375n 0
+ 88.425n {vdd} 90.375n {vdd} 90.425n 0 92.375n 0 92.425n {vdd} 104.375n {vdd}
+ 104.425n 0 106.375n 0 106.425n {vdd} 108.375n {vdd} 108.425n 0 110.375n 0
+ 110.425n {vdd} 112.375n {vdd} 112.425n 0 114.375n 0 114.425n {vdd} 122.375n {vdd}
+ 122.425n 0 128.375n 0 128.425n {vdd} 154.375n {vdd} 154.425n 0 156.375n 0
+ 156.425n {vdd} 170.375n {vdd} 170.425n 0 172.375n 0 172.425n {vdd} 178.375n {vdd}
+ 178.425n 0 182.375n 0 182.425n {vdd} 190.375n {vdd} 190.425n 0 192.375n 0
+ 192.425n {vdd} 204.375n {vdd} 204.425n 0 206.375n 0 206.425n {vdd} 212.375n {vdd}
+ 212.425n 0 216.375n 0 216.425n {vdd} 222.375n {vdd} 222.425n 0 224.375n 0
+ 224.425n {vdd} 230.375n {vdd} 230.425n 0 232.375n 0 232.425n {vdd} 234.375n {vdd}
+ 234.425n 0 236.375n 0 236.425n {vdd} 250.375n {vdd} 250.425n 0 256.375n 0
+ 256.425n {vdd}
+ )
xt1_n t1 t1_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt1_p t1 t1_in drive drive sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt2_n t2 t2_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2_p t2 t2_in drive drive sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt3_n t3 t3_in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt3_p t3 t3_in drive drive sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* SELECT
vsel1 sel1_in 0 {sel1_on*vdd}
rsel1 sel1_in sel1 1k
vsel0 sel0_in 0 {sel0_on*vdd}
rsel0 sel0_in sel0 1k

* BLOCKS
xdecoder t1 t2 t3 sel1 sel0 sym1 sym0 vdd 0 thermo_decoder
xdeserialiser sym1 sym0 launch load word7 word6 word5 word4 word3 word2 word1 word0 vdd 0 deserialiser
xdivider launch load clk_word vdd 0 word_divider
cwire_sym1 sym1 0 2f
cwire_sym0 sym0 0 2f
cwire_load load 0 5f

* LOGIC INPUTS
cword7 word7 0 10f
cword6 word6 0 10f
cword5 word5 0 10f
cword4 word4 0 10f
cword3 word3 0 10f
cword2 word2 0 10f
cword1 word1 0 10f
cword0 word0 0 10f
cclk_word clk_word 0 10f

* DIVIDER START STATE
.ic v(xdivider.xslave0.store)={(1-start0)*vdd} v(xdivider.count0)={start0*vdd}
+ v(xdivider.xslave1.store)={(1-start1)*vdd} v(xdivider.count1)={start1*vdd}

* DECODER TRUTH TABLE
* A second decoder counts through all 32 input rows, 1 ns each from 1 ns, with
* t1 as the lowest bit and sel1 as the highest.
vtab_t1 tab_t1_in 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 0.9n 2n)
vtab_t2 tab_t2_in 0 pulse(0 {vdd} 2.95n 0.1n 0.1n 1.9n 4n)
vtab_t3 tab_t3_in 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 3.9n 8n)
vtab_sel0 tab_sel0_in 0 pulse(0 {vdd} 8.95n 0.1n 0.1n 7.9n 16n)
vtab_sel1 tab_sel1_in 0 pulse(0 {vdd} 16.95n 0.1n 0.1n 15.9n 32n)
rtab_t1 tab_t1_in tab_t1 1k
rtab_t2 tab_t2_in tab_t2 1k
rtab_t3 tab_t3_in tab_t3 1k
rtab_sel0 tab_sel0_in tab_sel0 1k
rtab_sel1 tab_sel1_in tab_sel1 1k
xtable tab_t1 tab_t2 tab_t3 tab_sel1 tab_sel0 tab_sym1 tab_sym0 drive 0 thermo_decoder
ctab_sym1 tab_sym1 0 3f
ctab_sym0 tab_sym0 0 3f

.save v(vdd) v(launch) v(sym1) v(sym0) v(load) v(clk_word) v(xdivider.count1) v(xdivider.count0)
.save v(word7) v(word6) v(word5) v(word4) v(word3) v(word2) v(word1) v(word0)
.save v(tab_sym1) v(tab_sym0) i(vsupply) i(vlaunch_sense)

.control
* PRBS7 from all ones, bits in pairs with the first bit as the MSB
compose symbols values 0 0 0 2 0 0 3 0 0 2 2 0 3 3 0 2 0 2 3 0 3 2 2 2 1 3 3 1 0 0 3 2 0 2 1 0 3 1 2 2 3 1 3 2 3 0 1 2 2 1 1 3 1 3 0 3 0 2 2 2 3 3 3 2 0 0 1 0 0 1 2 0 1 1 0 1 3 2 1 0 1 1 2 1 3 1 1 0 3 3 2 2 0 1 3 0 1 0 2 1 2 3 1 1 2 3 3 1 2 0 3 1 0 2 3 2 3 2 1 2 1 1 1 1 3 3 3 0

* RUNS
* Run 0 is the long count-mode run. Runs 1 to 3 pass one latch through for
* training and start the divider from each of its other states.
compose run_sel values 0 1 2 3
compose run_start values 0 1 3 2
compose run_symbols values 128 32 32 32

set words_checked = 0
set words_wrong = 0
set rows_wrong = 0
set steps_wrong = 0
set capture_setup = 100
set capture_hold = 100
set load_setup = 100
set load_hold = 100
set word_setup = 100
set word_hold = 100

foreach run 0 1 2 3
  let sel_code = run_sel[$run]
  let start = run_start[$run]
  let nsym = run_symbols[$run]
  let set1 = floor(sel_code / 2)
  let set0 = sel_code - 2 * set1
  let init1 = floor(start / 2)
  let init0 = start - 2 * init1
  alterparam sel1_on = $&set1
  alterparam sel0_on = $&set0
  alterparam start1 = $&init1
  alterparam start0 = $&init0
  reset
  let tstop = (2 * nsym + 2) * 1e-9
  tran 5p $&tstop 0 50p
  linearize

  * EVENT VECTORS
  * The waveforms are put on a 5 ps grid, so index = time / step.
  let step = 5e-12
  let vs = v(vdd)[0]
  let th = vs / 2
  let npts = length(time)
  let nlast = npts - 1
  let nprev = npts - 2
  let ix = vector(nlast)
  let big = 1e9
  let level = v(launch) gt th
  let launch_up = (level[1,$&nlast] - level[0,$&nprev]) gt 0.5
  let level = v(clk_word) gt th
  let clk_up = (level[1,$&nlast] - level[0,$&nprev]) gt 0.5
  let level = v(load) gt th
  let load_move = abs(level[1,$&nlast] - level[0,$&nprev])
  let level = v(sym1) gt th
  let sym_move = abs(level[1,$&nlast] - level[0,$&nprev])
  let level = v(sym0) gt th
  let sym_move = sym_move + abs(level[1,$&nlast] - level[0,$&nprev])
  let level = v(word7) gt th
  let word_move = abs(level[1,$&nlast] - level[0,$&nprev])
  let level = v(word6) gt th
  let word_move = word_move + abs(level[1,$&nlast] - level[0,$&nprev])
  let level = v(word5) gt th
  let word_move = word_move + abs(level[1,$&nlast] - level[0,$&nprev])
  let level = v(word4) gt th
  let word_move = word_move + abs(level[1,$&nlast] - level[0,$&nprev])
  let level = v(word3) gt th
  let word_move = word_move + abs(level[1,$&nlast] - level[0,$&nprev])
  let level = v(word2) gt th
  let word_move = word_move + abs(level[1,$&nlast] - level[0,$&nprev])
  let level = v(word1) gt th
  let word_move = word_move + abs(level[1,$&nlast] - level[0,$&nprev])
  let level = v(word0) gt th
  let word_move = word_move + abs(level[1,$&nlast] - level[0,$&nprev])
  let sym_move = sym_move gt 0.5
  let word_move = word_move gt 0.5
  let sym_first = sym_move * ix + (1 - sym_move) * big
  let load_first = load_move * ix + (1 - load_move) * big
  let word_first = word_move * ix + (1 - word_move) * big

  let checked = 0
  let wrong = 0
  let bad_steps = 0
  let setup_min = 1e-7
  let hold_min = 1e-7
  let load_setup_min = 1e-7
  let load_hold_min = 1e-7
  let word_setup_min = 1e-7
  let word_hold_min = 1e-7
  let charge = 0
  let edges = 0

  * LAUNCH EDGES
  let edge = 0
  while edge lt nsym
    let nominal = 1e-9 + edge * 2e-9
    let lo = floor((nominal - 0.3e-9) / step)
    let hi = floor((nominal + 0.3e-9) / step)
    let at_edge = vecmax(launch_up[$&lo,$&hi] * ix[$&lo,$&hi])
    let at_next = at_edge + 1
    let before = v(launch)[at_edge]
    let after = v(launch)[at_next]
    let crossing = (at_edge + (th - before) / (after - before)) * step
    let early = floor((crossing - 0.3e-9) / step)
    let late = floor((crossing + 0.9e-9) / step)

    * divider state before and after the edge, Johnson successor
    let count1 = v(xdivider.count1)[early] gt th
    let count0 = v(xdivider.count0)[early] gt th
    let state = 2 * count1 + count0
    let expected = 2 * count0 + 1 - count1
    if edge eq 0
      let bad_steps = bad_steps + (state ne start)
    end
    let count1 = v(xdivider.count1)[late] gt th
    let count0 = v(xdivider.count0)[late] gt th
    let bad_steps = bad_steps + ((2 * count1 + count0) ne expected)

    if edge ge 2
      * decoder output against this edge
      let lo = floor((crossing - 1.7e-9) / step)
      let last_move = vecmax(sym_move[$&lo,$&at_edge] * ix[$&lo,$&at_edge])
      if last_move gt 0
        let cand = crossing - (last_move + 0.5) * step
        if cand lt setup_min
          let setup_min = cand
        end
      end
      let hi = floor((crossing + 1.8e-9) / step)
      if hi gt nprev
        let hi = nprev
      end
      let first_move = vecmin(sym_first[$&at_next,$&hi])
      if first_move lt big
        let cand = (first_move + 0.5) * step - crossing
        if cand lt hold_min
          let hold_min = cand
        end
      end

      * load enable against this edge
      let lo = floor((crossing - 1.9e-9) / step)
      let last_move = vecmax(load_move[$&lo,$&at_edge] * ix[$&lo,$&at_edge])
      if last_move gt 0
        let cand = crossing - (last_move + 0.5) * step
        if cand lt load_setup_min
          let load_setup_min = cand
        end
      end
      let hi = floor((crossing + 1.9e-9) / step)
      if hi gt nprev
        let hi = nprev
      end
      let first_move = vecmin(load_first[$&at_next,$&hi])
      if first_move lt big
        let cand = (first_move + 0.5) * step - crossing
        if cand lt load_hold_min
          let load_hold_min = cand
        end
      end
    end

    * charge into launch on a rising edge
    if ($run eq 0) and (edge ge 8)
      let lo = floor((crossing - 0.15e-9) / step)
      let hi = floor((crossing + 0.35e-9) / step)
      let charge = charge + mean(i(vlaunch_sense)[$&lo,$&hi]) * (hi - lo + 1) * step
      let edges = edges + 1
    end

    * WORD CHECK ON A RISING CLK_WORD
    * The word loaded two edges ago holds symbols edge-7 to edge-4, oldest in
    * word7 and word6. It is read before and after clk_word rises.
    let rose = (v(clk_word)[early] lt th) and (v(clk_word)[late] gt th)
    if rose and (edge ge 7)
      let errors = 0
      let slot = edge - 7
      let value = symbols[slot]
      let value = (sel_code eq 0) * value + (sel_code gt 0) * 3 * (value ge sel_code)
      let high = floor(value / 2)
      let low = value - 2 * high
      let errors = errors + (abs(v(word7)[early] - high * vs) gt 0.1 * vs) + (abs(v(word7)[late] - high * vs) gt 0.1 * vs)
      let errors = errors + (abs(v(word6)[early] - low * vs) gt 0.1 * vs) + (abs(v(word6)[late] - low * vs) gt 0.1 * vs)
      let slot = edge - 6
      let value = symbols[slot]
      let value = (sel_code eq 0) * value + (sel_code gt 0) * 3 * (value ge sel_code)
      let high = floor(value / 2)
      let low = value - 2 * high
      let errors = errors + (abs(v(word5)[early] - high * vs) gt 0.1 * vs) + (abs(v(word5)[late] - high * vs) gt 0.1 * vs)
      let errors = errors + (abs(v(word4)[early] - low * vs) gt 0.1 * vs) + (abs(v(word4)[late] - low * vs) gt 0.1 * vs)
      let slot = edge - 5
      let value = symbols[slot]
      let value = (sel_code eq 0) * value + (sel_code gt 0) * 3 * (value ge sel_code)
      let high = floor(value / 2)
      let low = value - 2 * high
      let errors = errors + (abs(v(word3)[early] - high * vs) gt 0.1 * vs) + (abs(v(word3)[late] - high * vs) gt 0.1 * vs)
      let errors = errors + (abs(v(word2)[early] - low * vs) gt 0.1 * vs) + (abs(v(word2)[late] - low * vs) gt 0.1 * vs)
      let slot = edge - 4
      let value = symbols[slot]
      let value = (sel_code eq 0) * value + (sel_code gt 0) * 3 * (value ge sel_code)
      let high = floor(value / 2)
      let low = value - 2 * high
      let errors = errors + (abs(v(word1)[early] - high * vs) gt 0.1 * vs) + (abs(v(word1)[late] - high * vs) gt 0.1 * vs)
      let errors = errors + (abs(v(word0)[early] - low * vs) gt 0.1 * vs) + (abs(v(word0)[late] - low * vs) gt 0.1 * vs)
      let checked = checked + 1
      let wrong = wrong + (errors gt 0)

      * word against the clk_word edge that reads it
      let hi = floor((crossing + 1.2e-9) / step)
      if hi gt nprev
        let hi = nprev
      end
      let clock_edge = vecmax(clk_up[$&at_edge,$&hi] * ix[$&at_edge,$&hi])
      let lo = floor(clock_edge - 7.5e-9 / step)
      if lo lt 0
        let lo = 0
      end
      let last_move = vecmax(word_move[$&lo,$&clock_edge] * ix[$&lo,$&clock_edge])
      if last_move gt 0
        let cand = (clock_edge - last_move) * step
        if cand lt word_setup_min
          let word_setup_min = cand
        end
      end
      let clock_next = clock_edge + 1
      let hi = floor(clock_edge + 7.5e-9 / step)
      if hi gt nprev
        let hi = nprev
      end
      let first_move = vecmin(word_first[$&clock_next,$&hi])
      if first_move lt big
        let cand = (first_move - clock_edge) * step
        if cand lt word_hold_min
          let word_hold_min = cand
        end
      end
    end
    let edge = edge + 1
  end

  * DECODER TRUTH TABLE
  if $run eq 0
    let row = 0
    let rows_bad = 0
    while row lt 32
      let probe = floor((1.85e-9 + row * 1e-9) / step)
      let bit_t1 = row - 2 * floor(row / 2)
      let bit_t2 = floor(row / 2) - 2 * floor(row / 4)
      let bit_t3 = floor(row / 4) - 2 * floor(row / 8)
      let mode = floor(row / 8)
      let ones = bit_t1 + bit_t2 + bit_t3
      let want1 = (mode eq 0) * (ones ge 2) + (mode eq 1) * bit_t1 + (mode eq 2) * bit_t2 + (mode eq 3) * bit_t3
      let want0 = (mode eq 0) * (ones - 2 * floor(ones / 2)) + (mode eq 1) * bit_t1 + (mode eq 2) * bit_t2 + (mode eq 3) * bit_t3
      let miss = (abs(v(tab_sym1)[probe] - want1 * vs) gt 0.1 * vs) + (abs(v(tab_sym0)[probe] - want0 * vs) gt 0.1 * vs)
      let rows_bad = rows_bad + (miss gt 0)
      let row = row + 1
    end
    let total = $rows_wrong + rows_bad
    set rows_wrong = "$&total"

    * supply current over whole symbols after the first eight
    let lo = floor(17e-9 / step)
    let hi = floor((1e-9 + 2e-9 * nsym) / step)
    let current_ua = -1e6 * mean(i(vsupply)[$&lo,$&hi])
    set supply_current = "$&current_ua"
    let load_ff = 1e15 * charge / edges / vs
    set launch_load = "$&load_ff"
  end

  echo "run $run: sel $&sel_code, divider from state $&start, $&checked words checked, $&wrong wrong, $&bad_steps bad divider steps"

  let total = $words_checked + checked
  set words_checked = "$&total"
  let total = $words_wrong + wrong
  set words_wrong = "$&total"
  let total = $steps_wrong + bad_steps
  set steps_wrong = "$&total"
  let total = setup_min * 1e9
  if total lt $capture_setup
    set capture_setup = "$&total"
  end
  let total = hold_min * 1e9
  if total lt $capture_hold
    set capture_hold = "$&total"
  end
  let total = load_setup_min * 1e9
  if total lt $load_setup
    set load_setup = "$&total"
  end
  let total = load_hold_min * 1e9
  if total lt $load_hold
    set load_hold = "$&total"
  end
  let total = word_setup_min * 1e9
  if total lt $word_setup
    set word_setup = "$&total"
  end
  let total = word_hold_min * 1e9
  if total lt $word_hold
    set word_hold = "$&total"
  end
  destroy all
end

* FIGURES
echo "words_checked = $words_checked"
echo "words_wrong = $words_wrong"
echo "decoder_rows_checked = 32"
echo "decoder_rows_wrong = $rows_wrong"
echo "divider_starts_checked = 4"
echo "divider_steps_wrong = $steps_wrong"
echo "capture_setup_ns = $capture_setup"
echo "capture_hold_ns = $capture_hold"
echo "load_setup_ns = $load_setup"
echo "load_hold_ns = $load_hold"
echo "word_setup_ns = $word_setup"
echo "word_hold_ns = $word_hold"
echo "supply_current_ua = $supply_current"
echo "launch_load_ff = $launch_load"
.endc

.end
