# Commands ignored by the sequencer under Icarus

The sequencer first decoded commands in a function that read command_valid and command from the module, called from a combinational block written as always @*. Such a block is sensitive only to the function's arguments, so under Icarus the next state never saw a command and every command was ignored (the sequencer bench failed in every state). The commands are now decoded into a vector in their own block, and the next-state logic reads the vector.
