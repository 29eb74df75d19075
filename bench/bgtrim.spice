* background trim bench body: a loaded code, the conversion frame and the background loop
* bench/bgtrim.tcl includes it after signoff's header and netlist and the controller, and writes
* the timed sources and the parameters of the run ahead of it

.csparam tclk={tclk} dvdd={dvdd} tstepmax={tstepmax} tstop={tstop}
.csparam frame_edge={frame_edge} frames={frames} hold_frames={hold_frames}
.csparam loaded_edges={loaded_edges} final_edges={final_edges}

vavdd avdd 0 pwl(0 0 100n {vdd})

vvref vref_src 0 pwl(0 0 100n {vref})
rvref vref_src vref 2

* reset released 1 us after the supplies
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+100p} {dvdd})
rrst rst_src rst_n 50

* the comparator's clock runs throughout, the controller's clock goes through vgate
vclk clk_src 0 pulse(0 {dvdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
rclk clk_src clk_latch 50
rclkc clk_gate clk 50

* the latch enable is the controller's cmp_en plus vforce, which is high only while the
* controller is stopped and cmp_en is low
rcmpen cmp_en cmp_en_r 50

xvcm vref vcm fast avdd 0 esker_vcm

* buffer's start-up leg on until the trim search ends, as in the analog top
xfastn fast cal_done 0 0 sg13_lv_nmos w=0.5u l=0.13u
xfastp fast cal_done avdd avdd sg13_lv_pmos w=1u l=0.13u

xswp swp_a topp smpt avdd 0 esker_tgsw
xswn swn_a topn smpt avdd 0 esker_tgsw

* top-plate loads of the dac, one ct each, bottom plates driven by the bench step
xctp topp botp cap_cmim w=38.5u l=38.5u
xctn topn botn cap_cmim w=38.5u l=38.5u
rbotp stepp botp 1k
rbotn stepn botn 1k

xcomp topp topn clk_latch en
+ tp15 tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0
+ tn15 tn14 tn13 tn12 tn11 tn10 tn9 tn8 tn7 tn6 tn5 tn4 tn3 tn2 tn1 tn0
+ cmp vref avdd 0 esker_comp

.control
save topp topn cmp cal_done trim4 trim3 trim2 trim1 trim0
tran 0.5n $&tstop 0 $&tstepmax
linearize topp topn cmp cal_done trim4 trim3 trim2 trim1 trim0
let step = 0.5n
let level = dvdd / 2
let diff = 1000 * (topp - topn)

* falling edges in f0 where the controller stops, first after cal_done and again at the end
let first_stop = frame_edge + 1
let last_stop = frame_edge + 16 * (frames + hold_frames) + 1
let done = cal_done[floor(first_stop * tclk / step)] gt level
echo "cal_done $&done" > cal_done.txt

* trim code once a frame, 20 ns after the falling edge in f0
shell rm -f codes.txt loaded.txt final.txt
let frame = 0
while frame <= frames
  let edge = frame_edge + 16 * frame + 1
  if frame > 0
    let edge = edge + 16 * hold_frames
  end
  let index = floor((edge * tclk + 20n) / step)
  let code = 16*(trim4[index] gt level) + 8*(trim3[index] gt level) + 4*(trim2[index] gt level)
  let code = code + 2*(trim1[index] gt level) + (trim0[index] gt level)
  echo "$&frame $&code" >> codes.txt
  let frame = frame + 1
end

* decisions of both stopped ramps: input 2 ns before the rising edge, output 40 ns later
let edge = first_stop + 2
while edge < first_stop + 2 + loaded_edges
  let at = floor((tclk/2 + edge * tclk - 2n) / step)
  let late = floor((tclk/2 + edge * tclk + 40n) / step)
  let input = diff[at]
  let decision = cmp[late] gt level
  echo "$&input $&decision" >> loaded.txt
  let edge = edge + 1
end
let edge = last_stop + 2
while edge < last_stop + 2 + final_edges
  let at = floor((tclk/2 + edge * tclk - 2n) / step)
  let late = floor((tclk/2 + edge * tclk + 40n) / step)
  let input = diff[at]
  let decision = cmp[late] gt level
  echo "$&input $&decision" >> final.txt
  let edge = edge + 1
end

rusage all
.endc
