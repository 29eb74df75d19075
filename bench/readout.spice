* conversion readout, run after the including deck's own control block
* It needs the linearized vectors dvalid and dout9..dout0 and the vectors step and conversions,
* and writes one line per conversion to codes.txt.
.control
let level = dvdd / 2
let code = 512*(dout9 gt level) + 256*(dout8 gt level) + 128*(dout7 gt level) + 64*(dout6 gt level)
let code = code + 32*(dout5 gt level) + 16*(dout4 gt level) + 8*(dout3 gt level) + 4*(dout2 gt level)
let code = code + 2*(dout1 gt level) + (dout0 gt level)
shell rm -f codes.txt
let conversion = 0
while conversion < conversions
  let index = floor((2906.25n + 1u * conversion + 960n) / step)
  let valid = dvalid[index] gt level
  let value = code[index]
  if valid
    echo "$&conversion $&value" >> codes.txt
  else
    echo "no dvalid at conversion $&conversion" >> codes.txt
  end
  let conversion = conversion + 1
end

* simulation time of this run, for the table of bench times
rusage all
.endc
