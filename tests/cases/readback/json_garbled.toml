about     = "summary cut off"
json_text = '{"cell": "ipcalm_tap_1", "layers": {"8/0": '
fails     = "unreadable JSON"
