about = "unmutated tap cell"
