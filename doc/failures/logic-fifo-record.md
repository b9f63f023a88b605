# FIFO level record not cleared after a re-centring

The lowest and highest FIFO levels skip the four cycles after a re-centring, and the first version also skipped a clear that arrived in those cycles. The logic bench clears the record right after the first steer write of the scan, so the clear was lost and the record kept levels of 0 and 7 from lock wait, when the FIFO is not yet centred and the ring is still pulling in. The scan_fifo case failed although no word slipped. A clear now always takes effect and starts an empty record, and the level stayed at 5 through the scan.
