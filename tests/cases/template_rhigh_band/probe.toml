about = "the band rhigh probe cell as generated"
