# First SPI write after power-on lost

The SPI block cleared its bit count and miso with csb | ~por_n as an asynchronous reset. With
csb high through power-on, that reset never had an edge in simulation, so the bit count and miso
stayed unknown until the first rise of csb. The first frame was lost: band-hold written as 0x06
read back as 0x04 (the design review's R23). The reset testbench missed it, because it checked
no output during frames and first wrote the reset value.

Every flop of the block is now reset from por_n alone. A flop toggled by the rise of csb marks
the end of each frame, and the first sclk edge after it starts the bit count again. The reset
testbench now checks every output on both edges of every clock from the fall of por_n, writes
values other than the reset values first, and powers on once with csb low. On the old frame
logic it reports the lost write and 59 checks with miso unknown.
