ESCAL comparator input pair: input capacitance of INP and INN at the start of a decision

* both inputs at VDD/2, drains just below VDD, tail pulled low
vinp inp 0 dc {vdd/2} ac 0
vinn inn 0 dc {vdd/2} ac 0
vxm xm 0 {vdd - 0.1}
vxp xp 0 {vdd - 0.1}
vtail tail 0 0.1

xdut inp inn xm xp tail 0 escal_cmp_pair

.control
set num_threads=1
set broken = 0

* each input driven alone at 10 MHz, C from the source's reactive current
alter vinp ac = 1
ac lin 1 10meg 10meg
let c_inp = abs(imag(i(vinp))) / (2 * pi * 10meg)
if length(c_inp) = 1
  set c_inp = "$&c_inp"
else
  set broken = 1
end
alter vinp ac = 0
alter vinn ac = 1
ac lin 1 10meg 10meg
let c_inn = abs(imag(i(vinn))) / (2 * pi * 10meg)
if length(c_inn) = 1
  set c_inn = "$&c_inn"
else
  set broken = 1
end

if $broken = 0
  let inp_ff = $c_inp * 1e15
  let inn_ff = $c_inn * 1e15
  let difference = abs(inp_ff - inn_ff)
  if inp_ff > 1 & inn_ff > 1
    echo "inp_cin_ff = $&inp_ff"
    echo "inn_cin_ff = $&inn_ff"
    echo "cin_difference_ff = $&difference"
  else
    echo "error: an input capacitance is under 1 fF"
  end
else
  echo "error: an ac analysis failed"
end
.endc
.end
