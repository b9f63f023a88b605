# Driver bench measured each edge polarity in one UI parity only

The driver bench repeated 11100010, so with the serializer's bit order every rising transition fell in an even UI and every falling one in an odd UI. The de-emphasis of a falling edge in an even UI, or of a rising edge in an odd UI, was never measured, and a fault that spoils one polarity of one tap path could pass deemphasis_monotonic unseen. The pattern is now 10011100, whose single one and runs of two and three place rising and falling transitions, and repeated ones and zeros, in both UI parities within every 8 UI. The post script rates each of the four classes (parity, polarity) against the repeated bits of the same parity and value, and takes the worst class for every figure.
