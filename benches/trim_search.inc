* Six-step trim search
* Included by the phase and function decks. The deck names its supply vsupply,
* a copy of the corner's supply vcorner (node corner_supply), the test pin's
* source vtest, the trim bit sources vtrim_u5..0 and vtrim_s5..0 (0 or 1, which
* the deck scales to its supply), and the sign outputs cmp_u and cmp_s.
.control

* Keep the corner's conditions
* Carry readings across analyses as variables, because each op starts a new
* plot and the search's own vectors live in the const plot.
op
let reading = v(corner_supply)
set corner_supply_value = "$&reading"
let reading = v(xdut.nbias)
set nbias_corner_value = "$&reading"
set corner_temp = $temp
setplot const

* Move to the trim condition
option temp=27
alter vsupply dc = 1.2
alter vtest dc = 1

* Search both channels at once
* A step keeps its bit only while the comparator still reads low, because a
* higher code pulls it high. The search ends on the low side of zero and the
* half-step cell centres it in operation.
* The seventh pass has no bit left and only applies the held codes.
let code_u = 0
let code_s = 0
let bit = 32
repeat 7
  let try_u = code_u + bit
  let try_s = code_s + bit
  let rest = try_u
  let level = floor(rest/32)
  let rest = rest - 32*level
  alter vtrim_u5 dc = $&level
  let level = floor(rest/16)
  let rest = rest - 16*level
  alter vtrim_u4 dc = $&level
  let level = floor(rest/8)
  let rest = rest - 8*level
  alter vtrim_u3 dc = $&level
  let level = floor(rest/4)
  let rest = rest - 4*level
  alter vtrim_u2 dc = $&level
  let level = floor(rest/2)
  let rest = rest - 2*level
  alter vtrim_u1 dc = $&level
  let level = floor(rest/1)
  let rest = rest - 1*level
  alter vtrim_u0 dc = $&level
  let rest = try_s
  let level = floor(rest/32)
  let rest = rest - 32*level
  alter vtrim_s5 dc = $&level
  let level = floor(rest/16)
  let rest = rest - 16*level
  alter vtrim_s4 dc = $&level
  let level = floor(rest/8)
  let rest = rest - 8*level
  alter vtrim_s3 dc = $&level
  let level = floor(rest/4)
  let rest = rest - 4*level
  alter vtrim_s2 dc = $&level
  let level = floor(rest/2)
  let rest = rest - 2*level
  alter vtrim_s1 dc = $&level
  let level = floor(rest/1)
  let rest = rest - 1*level
  alter vtrim_s0 dc = $&level
  op
  let reading = v(cmp_u)
  set sign_u_value = "$&reading"
  let reading = v(cmp_s)
  set sign_s_value = "$&reading"
  let reading = v(xdut.nbias)
  set nbias_trim_value = "$&reading"
  setplot const
  let sign_u = $sign_u_value
  let sign_s = $sign_s_value
  if sign_u < 0.6
    let code_u = try_u
  end
  if sign_s < 0.6
    let code_s = try_s
  end
  echo "search step $&bit: cmp_u $&sign_u V, cmp_s $&sign_s V, codes $&code_u $&code_s"
  let bit = floor(bit/2)
end
echo "code_u = $&code_u"
echo "code_s = $&code_s"

* Show the temperature change
echo "nbias_trim_v = $nbias_trim_value"
echo "nbias_corner_v = $nbias_corner_value"

* Return to the corner
option temp=$corner_temp
alter vsupply dc = $corner_supply_value
alter vtest dc = 0
.endc
