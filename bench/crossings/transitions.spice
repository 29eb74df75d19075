esker-trim transitions: power-up, trim, conversions stepped across three code transitions
.include bench/esker_ctrl.spice
.include bench/converter.spice

* background loop off
vbg bg_en 0 0

vavdd avdd 0 pwl(0 0 100n {vdd})

* 1/8 LSB steps across the transitions 7|8, 511|512 and 1015|1016, after a first conversion that
* repeats one point of the low window. esker::transitions::sources (bench/lib/transitions.tcl)
* writes these two sources. Each input is held until 5 ns after its sampling edge and then jumps
* to the opposite full scale, as in the ramp. Their common mode of 0.5 V is moved to vic by a
* common source under both.
.param vic=0.5
vcommon common 0 {vic - 0.5}
vinp ainp_src common pwl(0 0.007873535 3161.25n 0.007873535 3161.35n 1.000000000 3906.25n 1.000000000
+ 3906.35n 0.006164551 4161.25n 0.006164551 4161.35n 1.000000000 4906.25n 1.000000000
+ 4906.35n 0.006286621 5161.25n 0.006286621 5161.35n 1.000000000 5906.25n 1.000000000
+ 5906.35n 0.006408691 6161.25n 0.006408691 6161.35n 1.000000000 6906.25n 1.000000000
+ 6906.35n 0.006530762 7161.25n 0.006530762 7161.35n 1.000000000 7906.25n 1.000000000
+ 7906.35n 0.006652832 8161.25n 0.006652832 8161.35n 1.000000000 8906.25n 1.000000000
+ 8906.35n 0.006774902 9161.25n 0.006774902 9161.35n 1.000000000 9906.25n 1.000000000
+ 9906.35n 0.006896973 10161.25n 0.006896973 10161.35n 1.000000000 10906.25n 1.000000000
+ 10906.35n 0.007019043 11161.25n 0.007019043 11161.35n 1.000000000 11906.25n 1.000000000
+ 11906.35n 0.007141113 12161.25n 0.007141113 12161.35n 1.000000000 12906.25n 1.000000000
+ 12906.35n 0.007263184 13161.25n 0.007263184 13161.35n 1.000000000 13906.25n 1.000000000
+ 13906.35n 0.007385254 14161.25n 0.007385254 14161.35n 1.000000000 14906.25n 1.000000000
+ 14906.35n 0.007507324 15161.25n 0.007507324 15161.35n 1.000000000 15906.25n 1.000000000
+ 15906.35n 0.007629395 16161.25n 0.007629395 16161.35n 1.000000000 16906.25n 1.000000000
+ 16906.35n 0.007751465 17161.25n 0.007751465 17161.35n 1.000000000 17906.25n 1.000000000
+ 17906.35n 0.007873535 18161.25n 0.007873535 18161.35n 1.000000000 18906.25n 1.000000000
+ 18906.35n 0.007995605 19161.25n 0.007995605 19161.35n 1.000000000 19906.25n 1.000000000
+ 19906.35n 0.008117676 20161.25n 0.008117676 20161.35n 1.000000000 20906.25n 1.000000000
+ 20906.35n 0.008239746 21161.25n 0.008239746 21161.35n 1.000000000 21906.25n 1.000000000
+ 21906.35n 0.008361816 22161.25n 0.008361816 22161.35n 1.000000000 22906.25n 1.000000000
+ 22906.35n 0.008483887 23161.25n 0.008483887 23161.35n 1.000000000 23906.25n 1.000000000
+ 23906.35n 0.008605957 24161.25n 0.008605957 24161.35n 1.000000000 24906.25n 1.000000000
+ 24906.35n 0.008728027 25161.25n 0.008728027 25161.35n 1.000000000 25906.25n 1.000000000
+ 25906.35n 0.008850098 26161.25n 0.008850098 26161.35n 1.000000000 26906.25n 1.000000000
+ 26906.35n 0.008972168 27161.25n 0.008972168 27161.35n 1.000000000 27906.25n 1.000000000
+ 27906.35n 0.009094238 28161.25n 0.009094238 28161.35n 1.000000000 28906.25n 1.000000000
+ 28906.35n 0.009216309 29161.25n 0.009216309 29161.35n 1.000000000 29906.25n 1.000000000
+ 29906.35n 0.009338379 30161.25n 0.009338379 30161.35n 1.000000000 30906.25n 1.000000000
+ 30906.35n 0.009460449 31161.25n 0.009460449 31161.35n 1.000000000 31906.25n 1.000000000
+ 31906.35n 0.499328613 32161.25n 0.499328613 32161.35n 1.000000000 32906.25n 1.000000000
+ 32906.35n 0.499450684 33161.25n 0.499450684 33161.35n 1.000000000 33906.25n 1.000000000
+ 33906.35n 0.499572754 34161.25n 0.499572754 34161.35n 1.000000000 34906.25n 1.000000000
+ 34906.35n 0.499694824 35161.25n 0.499694824 35161.35n 1.000000000 35906.25n 1.000000000
+ 35906.35n 0.499816895 36161.25n 0.499816895 36161.35n 1.000000000 36906.25n 1.000000000
+ 36906.35n 0.499938965 37161.25n 0.499938965 37161.35n 1.000000000 37906.25n 1.000000000
+ 37906.35n 0.500061035 38161.25n 0.500061035 38161.35n 0.000000000 38906.25n 0.000000000
+ 38906.35n 0.500183105 39161.25n 0.500183105 39161.35n 0.000000000 39906.25n 0.000000000
+ 39906.35n 0.500305176 40161.25n 0.500305176 40161.35n 0.000000000 40906.25n 0.000000000
+ 40906.35n 0.500427246 41161.25n 0.500427246 41161.35n 0.000000000 41906.25n 0.000000000
+ 41906.35n 0.500549316 42161.25n 0.500549316 42161.35n 0.000000000 42906.25n 0.000000000
+ 42906.35n 0.500671387 43161.25n 0.500671387 43161.35n 0.000000000 43906.25n 0.000000000
+ 43906.35n 0.500793457 44161.25n 0.500793457 44161.35n 0.000000000 44906.25n 0.000000000
+ 44906.35n 0.500915527 45161.25n 0.500915527 45161.35n 0.000000000 45906.25n 0.000000000
+ 45906.35n 0.501037598 46161.25n 0.501037598 46161.35n 0.000000000 46906.25n 0.000000000
+ 46906.35n 0.501159668 47161.25n 0.501159668 47161.35n 0.000000000 47906.25n 0.000000000
+ 47906.35n 0.501281738 48161.25n 0.501281738 48161.35n 0.000000000 48906.25n 0.000000000
+ 48906.35n 0.501403809 49161.25n 0.501403809 49161.35n 0.000000000 49906.25n 0.000000000
+ 49906.35n 0.501525879 50161.25n 0.501525879 50161.35n 0.000000000 50906.25n 0.000000000
+ 50906.35n 0.501647949 51161.25n 0.501647949 51161.35n 0.000000000 51906.25n 0.000000000
+ 51906.35n 0.991516113 52161.25n 0.991516113 52161.35n 0.000000000 52906.25n 0.000000000
+ 52906.35n 0.991638184 53161.25n 0.991638184 53161.35n 0.000000000 53906.25n 0.000000000
+ 53906.35n 0.991760254 54161.25n 0.991760254 54161.35n 0.000000000 54906.25n 0.000000000
+ 54906.35n 0.991882324 55161.25n 0.991882324 55161.35n 0.000000000 55906.25n 0.000000000
+ 55906.35n 0.992004395 56161.25n 0.992004395 56161.35n 0.000000000 56906.25n 0.000000000
+ 56906.35n 0.992126465 57161.25n 0.992126465 57161.35n 0.000000000 57906.25n 0.000000000
+ 57906.35n 0.992248535 58161.25n 0.992248535 58161.35n 0.000000000 58906.25n 0.000000000
+ 58906.35n 0.992370605 59161.25n 0.992370605 59161.35n 0.000000000 59906.25n 0.000000000
+ 59906.35n 0.992492676 60161.25n 0.992492676 60161.35n 0.000000000 60906.25n 0.000000000
+ 60906.35n 0.992614746 61161.25n 0.992614746 61161.35n 0.000000000 61906.25n 0.000000000
+ 61906.35n 0.992736816 62161.25n 0.992736816 62161.35n 0.000000000 62906.25n 0.000000000
+ 62906.35n 0.992858887 63161.25n 0.992858887 63161.35n 0.000000000 63906.25n 0.000000000
+ 63906.35n 0.992980957 64161.25n 0.992980957 64161.35n 0.000000000 64906.25n 0.000000000
+ 64906.35n 0.993103027 65161.25n 0.993103027 65161.35n 0.000000000 65906.25n 0.000000000
+ 65906.35n 0.993225098 66161.25n 0.993225098 66161.35n 0.000000000 66906.25n 0.000000000
+ 66906.35n 0.993347168 67161.25n 0.993347168 67161.35n 0.000000000 67906.25n 0.000000000
+ 67906.35n 0.993469238 68161.25n 0.993469238 68161.35n 0.000000000 68906.25n 0.000000000
+ 68906.35n 0.993591309 69161.25n 0.993591309 69161.35n 0.000000000 69906.25n 0.000000000
+ 69906.35n 0.993713379 70161.25n 0.993713379 70161.35n 0.000000000 70906.25n 0.000000000
+ 70906.35n 0.993835449 71161.25n 0.993835449 71161.35n 0.000000000 71906.25n 0.000000000
+ 71906.35n 0.993957520 72161.25n 0.993957520 72161.35n 0.000000000 72906.25n 0.000000000
+ 72906.35n 0.994079590 73161.25n 0.994079590 73161.35n 0.000000000 73906.25n 0.000000000
+ 73906.35n 0.994201660 74161.25n 0.994201660 74161.35n 0.000000000 74906.25n 0.000000000
+ 74906.35n 0.994323730 75161.25n 0.994323730 75161.35n 0.000000000 75906.25n 0.000000000
+ 75906.35n 0.994445801 76161.25n 0.994445801 76161.35n 0.000000000 76906.25n 0.000000000
+ 76906.35n 0.994567871 77161.25n 0.994567871 77161.35n 0.000000000 77906.25n 0.000000000
+ 77906.35n 0.994689941 78161.25n 0.994689941 78161.35n 0.000000000 78906.25n 0.000000000
+ 78906.35n 0.994812012 79161.25n 0.994812012 79161.35n 0.000000000)
vinn ainn_src common pwl(0 0.992126465 3161.25n 0.992126465 3161.35n 0.000000000 3906.25n 0.000000000
+ 3906.35n 0.993835449 4161.25n 0.993835449 4161.35n 0.000000000 4906.25n 0.000000000
+ 4906.35n 0.993713379 5161.25n 0.993713379 5161.35n 0.000000000 5906.25n 0.000000000
+ 5906.35n 0.993591309 6161.25n 0.993591309 6161.35n 0.000000000 6906.25n 0.000000000
+ 6906.35n 0.993469238 7161.25n 0.993469238 7161.35n 0.000000000 7906.25n 0.000000000
+ 7906.35n 0.993347168 8161.25n 0.993347168 8161.35n 0.000000000 8906.25n 0.000000000
+ 8906.35n 0.993225098 9161.25n 0.993225098 9161.35n 0.000000000 9906.25n 0.000000000
+ 9906.35n 0.993103027 10161.25n 0.993103027 10161.35n 0.000000000 10906.25n 0.000000000
+ 10906.35n 0.992980957 11161.25n 0.992980957 11161.35n 0.000000000 11906.25n 0.000000000
+ 11906.35n 0.992858887 12161.25n 0.992858887 12161.35n 0.000000000 12906.25n 0.000000000
+ 12906.35n 0.992736816 13161.25n 0.992736816 13161.35n 0.000000000 13906.25n 0.000000000
+ 13906.35n 0.992614746 14161.25n 0.992614746 14161.35n 0.000000000 14906.25n 0.000000000
+ 14906.35n 0.992492676 15161.25n 0.992492676 15161.35n 0.000000000 15906.25n 0.000000000
+ 15906.35n 0.992370605 16161.25n 0.992370605 16161.35n 0.000000000 16906.25n 0.000000000
+ 16906.35n 0.992248535 17161.25n 0.992248535 17161.35n 0.000000000 17906.25n 0.000000000
+ 17906.35n 0.992126465 18161.25n 0.992126465 18161.35n 0.000000000 18906.25n 0.000000000
+ 18906.35n 0.992004395 19161.25n 0.992004395 19161.35n 0.000000000 19906.25n 0.000000000
+ 19906.35n 0.991882324 20161.25n 0.991882324 20161.35n 0.000000000 20906.25n 0.000000000
+ 20906.35n 0.991760254 21161.25n 0.991760254 21161.35n 0.000000000 21906.25n 0.000000000
+ 21906.35n 0.991638184 22161.25n 0.991638184 22161.35n 0.000000000 22906.25n 0.000000000
+ 22906.35n 0.991516113 23161.25n 0.991516113 23161.35n 0.000000000 23906.25n 0.000000000
+ 23906.35n 0.991394043 24161.25n 0.991394043 24161.35n 0.000000000 24906.25n 0.000000000
+ 24906.35n 0.991271973 25161.25n 0.991271973 25161.35n 0.000000000 25906.25n 0.000000000
+ 25906.35n 0.991149902 26161.25n 0.991149902 26161.35n 0.000000000 26906.25n 0.000000000
+ 26906.35n 0.991027832 27161.25n 0.991027832 27161.35n 0.000000000 27906.25n 0.000000000
+ 27906.35n 0.990905762 28161.25n 0.990905762 28161.35n 0.000000000 28906.25n 0.000000000
+ 28906.35n 0.990783691 29161.25n 0.990783691 29161.35n 0.000000000 29906.25n 0.000000000
+ 29906.35n 0.990661621 30161.25n 0.990661621 30161.35n 0.000000000 30906.25n 0.000000000
+ 30906.35n 0.990539551 31161.25n 0.990539551 31161.35n 0.000000000 31906.25n 0.000000000
+ 31906.35n 0.500671387 32161.25n 0.500671387 32161.35n 0.000000000 32906.25n 0.000000000
+ 32906.35n 0.500549316 33161.25n 0.500549316 33161.35n 0.000000000 33906.25n 0.000000000
+ 33906.35n 0.500427246 34161.25n 0.500427246 34161.35n 0.000000000 34906.25n 0.000000000
+ 34906.35n 0.500305176 35161.25n 0.500305176 35161.35n 0.000000000 35906.25n 0.000000000
+ 35906.35n 0.500183105 36161.25n 0.500183105 36161.35n 0.000000000 36906.25n 0.000000000
+ 36906.35n 0.500061035 37161.25n 0.500061035 37161.35n 0.000000000 37906.25n 0.000000000
+ 37906.35n 0.499938965 38161.25n 0.499938965 38161.35n 1.000000000 38906.25n 1.000000000
+ 38906.35n 0.499816895 39161.25n 0.499816895 39161.35n 1.000000000 39906.25n 1.000000000
+ 39906.35n 0.499694824 40161.25n 0.499694824 40161.35n 1.000000000 40906.25n 1.000000000
+ 40906.35n 0.499572754 41161.25n 0.499572754 41161.35n 1.000000000 41906.25n 1.000000000
+ 41906.35n 0.499450684 42161.25n 0.499450684 42161.35n 1.000000000 42906.25n 1.000000000
+ 42906.35n 0.499328613 43161.25n 0.499328613 43161.35n 1.000000000 43906.25n 1.000000000
+ 43906.35n 0.499206543 44161.25n 0.499206543 44161.35n 1.000000000 44906.25n 1.000000000
+ 44906.35n 0.499084473 45161.25n 0.499084473 45161.35n 1.000000000 45906.25n 1.000000000
+ 45906.35n 0.498962402 46161.25n 0.498962402 46161.35n 1.000000000 46906.25n 1.000000000
+ 46906.35n 0.498840332 47161.25n 0.498840332 47161.35n 1.000000000 47906.25n 1.000000000
+ 47906.35n 0.498718262 48161.25n 0.498718262 48161.35n 1.000000000 48906.25n 1.000000000
+ 48906.35n 0.498596191 49161.25n 0.498596191 49161.35n 1.000000000 49906.25n 1.000000000
+ 49906.35n 0.498474121 50161.25n 0.498474121 50161.35n 1.000000000 50906.25n 1.000000000
+ 50906.35n 0.498352051 51161.25n 0.498352051 51161.35n 1.000000000 51906.25n 1.000000000
+ 51906.35n 0.008483887 52161.25n 0.008483887 52161.35n 1.000000000 52906.25n 1.000000000
+ 52906.35n 0.008361816 53161.25n 0.008361816 53161.35n 1.000000000 53906.25n 1.000000000
+ 53906.35n 0.008239746 54161.25n 0.008239746 54161.35n 1.000000000 54906.25n 1.000000000
+ 54906.35n 0.008117676 55161.25n 0.008117676 55161.35n 1.000000000 55906.25n 1.000000000
+ 55906.35n 0.007995605 56161.25n 0.007995605 56161.35n 1.000000000 56906.25n 1.000000000
+ 56906.35n 0.007873535 57161.25n 0.007873535 57161.35n 1.000000000 57906.25n 1.000000000
+ 57906.35n 0.007751465 58161.25n 0.007751465 58161.35n 1.000000000 58906.25n 1.000000000
+ 58906.35n 0.007629395 59161.25n 0.007629395 59161.35n 1.000000000 59906.25n 1.000000000
+ 59906.35n 0.007507324 60161.25n 0.007507324 60161.35n 1.000000000 60906.25n 1.000000000
+ 60906.35n 0.007385254 61161.25n 0.007385254 61161.35n 1.000000000 61906.25n 1.000000000
+ 61906.35n 0.007263184 62161.25n 0.007263184 62161.35n 1.000000000 62906.25n 1.000000000
+ 62906.35n 0.007141113 63161.25n 0.007141113 63161.35n 1.000000000 63906.25n 1.000000000
+ 63906.35n 0.007019043 64161.25n 0.007019043 64161.35n 1.000000000 64906.25n 1.000000000
+ 64906.35n 0.006896973 65161.25n 0.006896973 65161.35n 1.000000000 65906.25n 1.000000000
+ 65906.35n 0.006774902 66161.25n 0.006774902 66161.35n 1.000000000 66906.25n 1.000000000
+ 66906.35n 0.006652832 67161.25n 0.006652832 67161.35n 1.000000000 67906.25n 1.000000000
+ 67906.35n 0.006530762 68161.25n 0.006530762 68161.35n 1.000000000 68906.25n 1.000000000
+ 68906.35n 0.006408691 69161.25n 0.006408691 69161.35n 1.000000000 69906.25n 1.000000000
+ 69906.35n 0.006286621 70161.25n 0.006286621 70161.35n 1.000000000 70906.25n 1.000000000
+ 70906.35n 0.006164551 71161.25n 0.006164551 71161.35n 1.000000000 71906.25n 1.000000000
+ 71906.35n 0.006042480 72161.25n 0.006042480 72161.35n 1.000000000 72906.25n 1.000000000
+ 72906.35n 0.005920410 73161.25n 0.005920410 73161.35n 1.000000000 73906.25n 1.000000000
+ 73906.35n 0.005798340 74161.25n 0.005798340 74161.35n 1.000000000 74906.25n 1.000000000
+ 74906.35n 0.005676270 75161.25n 0.005676270 75161.35n 1.000000000 75906.25n 1.000000000
+ 75906.35n 0.005554199 76161.25n 0.005554199 76161.35n 1.000000000 76906.25n 1.000000000
+ 76906.35n 0.005432129 77161.25n 0.005432129 77161.35n 1.000000000 77906.25n 1.000000000
+ 77906.35n 0.005310059 78161.25n 0.005310059 78161.35n 1.000000000 78906.25n 1.000000000
+ 78906.35n 0.005187988 79161.25n 0.005187988 79161.35n 1.000000000)
rinp ainp_src ainp 25
rinn ainn_src ainn 25

.csparam rref={rref} vic={vic}

.control
save dvalid dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
echo "rref_ohm = $&rref"
echo "vic_v = $&vic"
tran 0.5n 79.9u 0 2n
linearize
let step = 0.5n
let conversions = 77
.endc
.include bench/readout.spice
.end
