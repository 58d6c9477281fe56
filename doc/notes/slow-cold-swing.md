# Output swing at slow_cold (open)

quad gives 203 mVpp at slow_cold against the 300 mVpp of the swing row, with 348 mVpp at tt and 527 mVpp at fast_hot. The input stage delivers only 210 mVpp to the filter at slow_cold, because rsil is at 0.73 of nominal there, which lowers both the 86 ohm collector loads and the termination. The buffers alone give 411 mVpp at slow_cold from a 250 mVpp drive, so the shortfall sits in lo_input. Collector loads of rppd, whose corners spread by 10 % in place of 14 %, are the first candidate. This is not fixed yet and stands in signoff/pending.
