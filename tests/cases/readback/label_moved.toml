about  = "VBN label 5 nm up"
layer  = "8/25"
select = {text = "VBN"}
move   = {dy = 0.005}
fails  = 'label VBN on 8/25: at \(\d+, 845\) in the GDS, \(\d+, 840\) in the summary'
