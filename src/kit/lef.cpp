#include "kit/lef.h"

#include <cerrno>
#include <cstdlib>
#include <string_view>
#include <sys/stat.h>

#include "error.h"
#include "kit/header.h"
#include "kit/liberty_parser.h"

namespace zoset::kit {

namespace {

struct Token {
    std::string_view text;
    int line = 0;
};

// Whitespace-separated LEF words, with # comments dropped
class Words {
public:
    explicit Words(std::string_view text) : text_(text) {}

    bool next(Token& token) {
        for (;;) {
            while (pos_ < text_.size() && is_blank(text_[pos_])) {
                if (text_[pos_] == '\n') ++line_;
                ++pos_;
            }
            if (pos_ >= text_.size()) return false;
            if (text_[pos_] != '#') break;
            while (pos_ < text_.size() && text_[pos_] != '\n') ++pos_;
        }
        size_t start = pos_;
        while (pos_ < text_.size() && !is_blank(text_[pos_])) ++pos_;
        token = {text_.substr(start, pos_ - start), line_};
        return true;
    }

private:
    static bool is_blank(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\n'; }

    std::string_view text_;
    size_t pos_ = 0;
    int line_ = 1;
};

double length(const std::string& path, const Token& token) {
    std::string text(token.text);
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || errno == ERANGE)
        fail_at(path, token.line, "SIZE holds '" + text + "', which is not a number");
    if (!(value > 0)) fail_at(path, token.line, "SIZE holds " + text + ", which is not a positive length");
    return value;
}

}  // namespace

std::string kit_lef_path(const std::string& library) {
    std::string path;
    if (library == "sky130_fd_sc_hdll")
        path = pdk_root() + "/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef";
    else if (library == "sky130_fd_sc_hd")
        path = pdk_root() + "/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef";
    else
        throw Error("unknown kit library '" + library + "' (known: sky130_fd_sc_hdll, sky130_fd_sc_hd)");

    struct stat info {};
    if (stat(path.c_str(), &info) != 0 || !S_ISREG(info.st_mode))
        throw Error("library " + library + " has no LEF (" + path + " does not exist)");
    return path;
}

double lef_cell_area(const std::string& lef_path, const std::string& cell) {
    std::string text = read_text(lef_path);
    Words words(text);
    Token token;

    // Find the macro
    int macro_line = 0;
    while (words.next(token)) {
        if (token.text != "MACRO") continue;
        Token name;
        if (!words.next(name)) fail_at(lef_path, token.line, "MACRO without a name");
        if (name.text == cell) {
            macro_line = token.line;
            break;
        }
    }
    if (!macro_line) throw Error(lef_path + ": no MACRO " + cell);

    // SIZE width BY height ;
    while (words.next(token)) {
        if (token.text == "END") {
            Token name;
            if (words.next(name) && name.text == cell)
                fail_at(lef_path, macro_line, "MACRO " + cell + " has no SIZE");
            continue;
        }
        if (token.text != "SIZE") continue;
        Token width, by, height, end;
        if (!words.next(width) || !words.next(by) || !words.next(height) || !words.next(end) || by.text != "BY" ||
            end.text != ";" || width.line != token.line || end.line != token.line)
            fail_at(lef_path, token.line, "SIZE of " + cell + " must read 'SIZE width BY height ;' on one line");
        return length(lef_path, width) * length(lef_path, height);
    }
    fail_at(lef_path, macro_line, "MACRO " + cell + " is not closed");
}

}  // namespace zoset::kit
