# Gearbox check at the end of the pattern

The second run of the lane on trained codes (`signoff sim signoff/mesorx.toml lane --corner tt`, schematic) stopped at the gearbox step with the message that the Icarus bench had stopped before the checker counted the last word. The bench played 25 words and then clocked six more on the last word held, which left the checker one clk_core cycle short of counting the last whole gearbox word when the word count was odd. Once the flush was long enough, the same words gave three checker errors and a fall of lock against no error in the direct comparison. The last three bits of the received stream came after the last bit sent, where the transmitter holds its level, so they do not follow the pattern.

The Icarus bench now clocks ten words after the last one, and the lane plays it only the received words that end by the last bit sent, from the measured latency. On the waveforms of that run the checker then locked and counted 64 bits with no error, in agreement with the direct comparison.
