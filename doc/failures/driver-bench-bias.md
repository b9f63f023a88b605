# Driver rows measured without the bias block

The driver testbench fed tx_replica straight from the bench reference, so the driver rows never included the error of the bias block's PMOS mirror. The mirror output for the replica reads 191.7 mV in its 2 kohm reference at ss with bcs resistors and 204.0 mV at ff_cold, against 200.5 mV at tt, and the swing follows it. The testbench now feeds the replica through the bias block, with its preamp output feeding the open-loop replica copy and the other outputs tied to ground, and prints the reference voltage (replica_reference_mv) beside the replica node.
