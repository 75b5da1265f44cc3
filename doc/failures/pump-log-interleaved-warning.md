# Pump deck failed on an interleaved log line

The sign-off's pump bench at tt stopped on cold_085 with "reported a failure", although ngspice had finished the deck. Its operating point had taken source stepping, and the warning "Dynamic gmin stepping failed" was printed on the same line as a message of the kit's OSDI models, so the bench's filter, which let the warning through only at the start of a line, read it as an error.

The filter now lets the two gmin-stepping warnings through wherever they start on a line. Any other line with "failed" or "error" still fails the deck.
