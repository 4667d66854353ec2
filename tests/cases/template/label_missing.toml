about  = "VBN label removed"
layer  = "8/25"
select = {text = "VBN"}
delete = true
fails  = "label VBN"
