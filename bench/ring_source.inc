* ------------------------------------------------------------------------------------------------
* ring_source.inc : clock source with the ring's edges, levels and duty
* ------------------------------------------------------------------------------------------------
* The including deck sets per, duty, low, high, trise and tfall, the last two from 20 to 80 % of
* vdd as the ring's edges are measured. The width is set so that the source stays above vdd/2
* for exactly duty times the period. The ring's output node also carries the gates of its first
* stage, many times the buffer's, so the buffer hardly moves it, and 100 ohm into 5 fF stands
* for that node.
.param tramp={trise*(high - low)/(0.6*vdd)} tdrop={tfall*(high - low)/(0.6*vdd)}
.param share={(high - 0.5*vdd)/(high - low)}
.param wide={duty*per - share*(tramp + tdrop)}
Vclk    src     0       PULSE({low} {high} 0 {tramp} {tdrop} {wide} {per})
Rsrc    src     ring    100
Cring   ring    0       5f
