name = "buffer_2stage"
topology = "two_stage_miller
