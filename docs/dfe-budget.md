# DFE tap budget

The direct 1-tap DFE cancels the first post-cursor h1 of the channel's pulse response at the sampling instant. The
DFE code is a register value chosen from this budget, not trained.

## Rule

Applied on the model at each corner (model/budget.py, run by the model stage of benches `model` and `lane` before the
logic trains; the logic bench applies it to model/params/tt.json):

1. The pulse response of one bit (the DRAM driver's 40 ohm stage, the 6 dB channel, 200 fF at each end, the odt cell
   and the four samplers' input load at the receiver) is simulated at the corner on transistors
   (benches/model_pulse.sp) and is the model's pulse.
2. The sampling instant is the model's own centre without DFE: the centre rule of the logic's eye search applied to
   the memoryless model's pass map with no tap, at the trims that calibration finds on the model. h1 is the pulse's
   first post-cursor there (the mean over the four samplers' instants, one UI after each).
3. The sampler's input-referred tap at each of the 8 codes comes from `benches/sampler_dfe.sp` at the same corner
   (`tap0_mv` to `tap7_mv`: the threshold shift between feedback 1 and feedback 0).
4. The code is the one whose tap is nearest h1 (next section); a tie takes the lower code. The budget refuses taps
   that are not positive (the wrong sign for a positive h1) or that do not rise with the code.

## Which half

With the bits as 0 and 1 (LVSTL: 0 V and the high level) and h measured from the pulse's baseline (a lone 1 in
zeros), the sample of bit n is about h0 a(n) + h1 a(n-1). Its best threshold is h0/2 + h1 a(n-1): after a 1 it
sits h1 higher than after a 0. The threshold shift between "previous 1" and "previous 0" that cancels the first
post-cursor is therefore h1 itself, and Vref sits at the mid level between. `sampler_dfe` prints exactly that difference (feedback 1 less feedback 0), so
the lane takes the code whose `tapK_mv` is nearest h1 in mV.

## Figures

The benches `model` and `lane` print the chosen code (`dfe_code`) and h1 at the budget's instant (`dfe_h1_mv`) at each
corner; they are model figures on parameters fitted from schematic block simulations. The datasheet quotes the
signoff run that made them.
