* dout strobed 0.1 ns before the rising edge of each cycle from count_from
* up to count_to; an expect level of vdd/2 marks a cycle that is not checked
meas tran supply find v(vdd) at=1n > /dev/null
let bits_correct = 0
let bits_checked = 0
let cycle = count_from
while cycle < count_to
  let strobe = (cycle + 1) * period - 0.1e-9
  let bit = 0
  while bit < 16
    let expected = -99
    meas tran expected find v(expect$&bit) at=$&strobe > /dev/null
    if expected < -1
      echo "error: no expected level at $&strobe"
      quit 1
    end
    if abs(expected - supply / 2) > supply / 4
      let bits_checked = bits_checked + 1
      let level = -99
      meas tran level find v(dout$&bit) at=$&strobe > /dev/null
      if level < -1
        echo "error: no dout$&bit level at $&strobe"
        quit 1
      end
      if (level > supply / 2) eq (expected > supply / 2)
        let bits_correct = bits_correct + 1
      end
    end
    let bit = bit + 1
  end
  let cycle = cycle + 1
end
