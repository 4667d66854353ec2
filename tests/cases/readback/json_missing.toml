about        = "no summary"
json_missing = true
fails        = "no such file"
