about = "unmutated four-site fill cell with its capacitor"
