about     = "summary without its layers section"
json_drop = "layers"
fails     = "no section layers"
