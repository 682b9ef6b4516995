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
3. The sampler's input-referred tap at each of the 8 codes is the model's dfe_tap_v, fitted at the same corner from
   `benches/model_taps.sp` (the samplers' array in steady state at the lane's common mode, vref code 28: the
   threshold after a previous 1 less the one after a previous 0, `tp_v28_d{code}_th1_mv` less
   `tp_v28_d{code}_th0_mv`). `benches/sampler_dfe.sp` measures the same shift on the same array for the rows
   (`tap0_mv` to `tap7_mv`).
4. The code is the one whose tap is nearest h1 (next section); a tie takes the lower code. Code 0 is the DFE off
   (no unit on) and is chosen when h1 is nearer 0 than code 1's tap.

## Which taps the budget takes

The budget (model/budget.py check_taps, also applied by the fit to model_taps' figures) refuses:

- a code-0 tap beyond +-2 mV (TAP0_BOUND_V). Code 0 switches no unit on, so its measured tap is zero within the
  measurement's resolution and a small residual. A tap is the difference of two bisected thresholds, each within
  half its last bracket, so a tap is known to within one bracket: 0.47 mV in model_taps (the fit's taps), 0.59 mV
  in sampler_dfe at 9 steps, 0.073 mV in sampler_dfe's first bisection (codes 0..3) at 12 steps. At 0.073 mV the
  schematic's code-0 tap is -0.66 / -0.95 / -0.51 mV at tt / ss / ff (signoff sim of sampler_dfe): with no unit
  on, the threshold after a 1 still differs from the one after a 0 by that much (what the two patterns leave on
  vref and in the array); at 0.59 mV the same taps read -1.2 / -1.2 / -0.6 mV (cells/sampler.sch's figures).
  2 mV holds the largest residual and the fit's bracket with 0.6 mV to spare, and is a ninth of the smallest
  one-unit tap (17.1 mV, code 1 at ss): a code 0 with a unit left on is refused.
- a tap of codes 1..7 that is not positive (the wrong sign for a positive h1: a feedback steered to the wrong
  side);
- taps of codes 1..7 that do not rise strictly with the code.

## Which half

With the bits as 0 and 1 (LVSTL: 0 V and the high level) and h measured from the pulse's baseline (a lone 1 in
zeros), the sample of bit n is about h0 a(n) + h1 a(n-1). Its best threshold is h0/2 + h1 a(n-1): after a 1 it
sits h1 higher than after a 0. The threshold shift between "previous 1" and "previous 0" that cancels the first
post-cursor is therefore h1 itself, and Vref sits at the mid level between. `model_taps` (the fit's dfe_tap_v) and
`sampler_dfe` (`tapK_mv`) measure exactly that difference (feedback 1 less feedback 0), so the lane takes the code
whose tap is nearest h1 in mV.

## Figures

The benches `model` and `lane` print the chosen code (`dfe_code`) and h1 at the budget's instant (`dfe_h1_mv`) at each
corner; they are model figures on parameters fitted from schematic block simulations. The datasheet quotes the
signoff run that made them.
