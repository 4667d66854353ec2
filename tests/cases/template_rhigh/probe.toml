about = "the rhigh probe cell as generated"
