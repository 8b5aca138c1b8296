# Trim register timing

The trim register samples sdi into a six-bit shift register on every rising sclk, and a rising sle copies that shift register to the held word that drives test_en and code. rst_n clears both registers asynchronously. sclk need not run continuously and is normally held low between words.

## Writing a word

A word is shifted test_en first and code[0] last, one bit on each rising sclk. sle is raised once sclk is low after the sixth rising edge, either with sclk stopped or between two words with sclk running at full rate. sdo is the first bit of the shift register, so it changes after each rising sclk and the previous word reads back MSB first while the next one is shifted in.

sle loads the last six bits shifted, whatever their number. The register has no bit counter, so a short or long word is loaded as it stands in the shift register. Five bits (00011) after the word 110101 load test_en 1, the last bit of the earlier word, and code 3, and a seven-bit word loses its first bit. The host must shift exactly six bits for each load.

A reset swallows any rising sclk that comes before rst_n is released. The first bit of a word must therefore come on a rising edge at least t_rec after the release. A release just after a rising edge loses that edge, and with it test_en.

## Timing

The limits below are the interface's own. sle is high only while sclk is low. At 1 MHz it rises between the falling sclk edge and 250 ns before the next rising edge, and it falls by that rising edge.

| Symbol | Parameter | Min | Max | Unit |
|---|---|---|---|---|
| f_sclk | sclk frequency | | 1 | MHz |
| t_high, t_low | sclk high and low time | 500 | | ns |
| t_su | sdi setup to rising sclk | 400 | | ns |
| t_h | sdi hold after rising sclk | 100 | | ns |
| t_lead | sixth rising sclk to rising sle | 500 | | ns |
| t_trail | rising sle to the next rising sclk | 250 | | ns |
| t_sle | sle high time | 250 | | ns |
| t_rec | rst_n release to the first rising sclk | 500 | | ns |
| t_rem | rising sclk in reset to rst_n release | 100 | | ns |
| t_rec_sle | rst_n release to the first rising sle | 1000 | | ns |
| t_rem_sle | rising sle in reset to rst_n release | 350 | | ns |
| t_sdo | rising sclk to sdo valid | | 900 | ns |
| t_load | rising sle to test_en and code valid | | 750 | ns |

`flow/trim_reg/constraint.sdc` holds each limit. sclk is a 1 MHz clock and sle a clock of the same period rising half a period later, with a hold uncertainty of 250 ns from sclk that moves it to its latest edge. sdi and rst_n are input delays against rising sclk (600 and 500 ns at most, 100 ns at least), so the flow's STA makes the setup, hold, recovery and removal checks. The recovery check of the held register is moved to the next sle edge by a multicycle path, and its removal check stays at the edge before. sdo, test_en and code are output delays.

## Figures from the flow



| Row | Figure | Check |
|---|---|---|
| flow_setup_slack | 399.945 ns (slow) | t_su, 400 ns less 0.055 ns |
| flow_hold_slack | 0.129 ns (fast) | the shift register's own chain, which no interface limit sets |

The Liberty covers 1.08 to 1.32 V only, so these figures do not hold on the 0.55 to 0.65 V rail, where the cells are far slower. There the system bench runs the register at transistor level at every corner, with sclk at 1 MHz, sdi moving 20 ns after the falling sclk edge and sle rising a whole period after the sixth rising edge. The edges of the windows are exercised only by the logic bench, in Icarus without delays, which writes short and long words, pulses sle at the earliest and latest point with sclk running, and releases rst_n t_rem after a rising edge and t_rec before the first bit.
