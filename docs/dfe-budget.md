# DFE tap budget

The direct 1-tap DFE cancels the first post-cursor h1 of the channel's pulse response at the sampling instant. The
DFE code is a register value chosen from this budget, not trained.

## Rule

1. The pulse response of one bit (the DRAM driver's 40 ohm stage, the 6 dB channel, 200 fF at each end, the odt cell
   at the receiver) is simulated at the corner, on transistors (the lane's `link_eye` run).
2. The sampling instant is the phase of the widest vertical opening of a PRBS7 run of the same link, measured from the
   DQS pad crossing; the cursors h-1, h0, h1, h2 are read at that phase, one UI apart, from the pulse.
3. The sampler's input-referred tap at each of the 8 codes comes from `benches/sampler_dfe.sp` at the same corner
   (`tap0_mv` to `tap7_mv`: the threshold shift between feedback 1 and feedback 0).
4. The code is the one whose tap is nearest h1 (next section); a tie takes the lower code.

## Which half

With the bits as 0 and 1 (LVSTL: 0 V and the high level) and h measured from the pulse's baseline (a lone 1 in
zeros), the sample of bit n is about h0 a(n) + h1 a(n-1). Its best threshold is h0/2 + h1 a(n-1): after a 1 it
sits h1 higher than after a 0. The threshold shift between "previous 1" and "previous 0" that cancels the first
post-cursor is therefore h1 itself, and Vref sits at the mid level between. `sampler_dfe` prints exactly that difference (feedback 1 less feedback 0), so
the lane takes the code whose `tapK_mv` is nearest h1 in mV.

## Figures

The figures of each corner are printed by the lane (`search:` lines of its log: h1 and the chosen code with its
tap). They are schematic figures of that run; the datasheet quotes the signoff run that made them.
