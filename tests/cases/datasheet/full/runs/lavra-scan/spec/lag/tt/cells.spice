* core extracted by Magic
