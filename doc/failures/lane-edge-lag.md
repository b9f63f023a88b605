# Edge samples judged at a lag of their own

The lane analysis aligned the edge words with the sent bits by the lag with the fewest mismatches, searched apart from the data words' lag. An edge sample means something only against the two data bits that the data demux read on either side of it, and a search of its own would also pass edge words shifted by a bit or a word against the data, for example a first rank of the edge demux that takes its samples one slot late. Such a shift showed no error in that check.

Both demuxes clock their output rank from rclk, so the edge words are read at the same clock edges as the data words. The analysis now requires exactly those read times and judges the edge samples at the data words' lag, edge sample i between data bits i and i + 1. tests/test_lane.py builds edge samples that follow the data one bit early and one bit late, which the old search found clean, and requires them to count as errors at the data lag.
